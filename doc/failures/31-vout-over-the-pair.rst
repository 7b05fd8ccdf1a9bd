vout over the input pair broke the loop probe
=============================================

The first drawing of the core with the degenerated sinks passed DRC and LVS, but the loop bench at ff_hot gave pm_deg from 415.5 to 429.3 deg and clear_deg from -81.2 to -55.3 over the four input capacitances (``signoff sim signoff/davrin_core.toml loop --corner ff_hot``, extracted layout). The pm row reported these as met. At tt the same layout read 57.5 deg at 30 pF, and the schematic read 55.7 deg at ff_hot.

Cause: CIN grew from 19.1 to 24 um, which moved CM1 up its column, and the metal4 jumper from CM1's bottom plate to the vout trunk then ran across the input pair's row. Extraction found 0.60 fF from vout to vref there. vref is held only by the bias's filter (about 30 MOhm and 60 pF), so above 0.1 Hz that capacitor feeds 1e-5 of vout into the non-inverting input, and with the amplifier's gain of about 7e7 at low frequency this second loop is far above unity gain. With the main loop broken at the probe, the amplifier with this loop closed has a pair of poles near 5 Hz, and the probe's loop phase rose by a full turn instead of falling. In the closed circuit the main loop's feedback factor (at least 0.015) outweighs 1e-5, so the circuit itself stays stable, but the margin cannot be read. With every wiring capacitor taken out of the extracted netlist, the same deck gave the schematic's curve, and with the 0.60 fF from vout to vref alone put back, the phase rose again.

Fix: vout has no trunk any more. It is labelled on CM1's strap, so no vout metal passes near any vref metal. The two trunks could not simply be moved apart, because a vref bus then crossed the vout trunk (0.05 fF), and with a trunk between them they still coupled by 0.42 fF through Magic's 8 um side halo. The extracted netlist now has no capacitor from vout to vref, and the pm row read 55.7 to 69.9 deg over the corners (``signoff run signoff/davrin_core.toml``, extracted layout).
