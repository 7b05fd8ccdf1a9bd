The gain-stage clamp held out2 at the rail
==========================================

During the overload, ``out2`` sat at 26 to 57 mV over the corners (overload deck, ngspice, schematic), so the sink M4 was in triode and the clamp M5 did nothing useful.

Cause: M5 was a 0.42 x 2 um follower with its gate on vbn. vbn is the Vgs of a device of the same type and threshold, so M5 could hold ``out2`` only at vbn less its own Vgs, which is close to 0 V.

Fix: M5 is a low-Vt device at W/L = 10 (10 x 1 um, two fingers). The lower threshold and the lower current density hold ``out2`` at 0.25 V at tt, 0.21 V at ss_cold and 0.29 V at ff_hot, where M4 keeps 77 to 100 mV above its Vdsat. In normal operation ``out2`` sits 0.27 V or more above that, and M5 passes 0.47 nA at ff_hot against M4's 1.2 uA. The loop's margins did not move: 59.0 and 55.4 deg at 0 and 30 pF at tt, 58.2 and 53.2 deg at ff_hot (loop bench, signoff sim, schematic).
