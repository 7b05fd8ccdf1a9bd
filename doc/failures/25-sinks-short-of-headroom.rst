Folding sinks with no room for strong inversion
===============================================

The noise breakdown at tt (noise bench, signoff sim, schematic) gave 8.9 pA for each folding sink against 5.1 pA for each input device. A first attempt held the sinks in strong inversion, at W/L = 0.5/20 in 13 fingers with the folding nodes raised from 0.23 to 0.35 V. It cut the sinks only to 5.3 pA each, with a Vdsat of 0.37 V against a Vds of 0.35 V.

Cause: the kit's NMOS gives about twice 4kT gm of channel noise, even in strong inversion (9.0e-13 A/rtHz against 6.5e-13 A/rtHz for 4kT gm, at 5.7 uA and W/L = 0.33). So only a larger overdrive cuts the sinks' noise current, and the folding nodes could not rise much. They must stay below out1, which sits at the Vgs of the gain stage's input, 0.58 V at ff_hot.

Fix: the gain stage's input became a thick-oxide device (nfet_g5v0d10v5, same size), which holds out1 at 0.86 V at tt and 0.78 V at ff_hot. The folding nodes moved up to 0.47 V (RCN from 160 to 338 um). Each sink is now 13 fingers of 0.85/10 um over 34 kOhm of res_high_po, with 0.2 V across each part, and mirrors a local diode with the same degeneration. The sinks then came to 4.0 pA for both, plus 3.6 pA for their resistors, against 8.0 pA for the pair (noise bench at tt, schematic).
