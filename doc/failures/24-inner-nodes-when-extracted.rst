The whole circuit's benches lost the core's inner nodes
=======================================================

A copy of signoff/davrin.toml with the drawn core's layout key was run with ``signoff sim`` at tt (extracted core, other blocks from the schematic). The loop bench stopped with "no such vector xdut.xcore.xfb.fb", and the noise and square benches with "unknown subckt: xnet nin nrc 0 davrin_fbnet". The ac bench ran, but ngspice ignored every initial guess with "Nodeset on non-existent node", which signoff does not count as an error. With davrin_fbnet given but the names unchanged, the noise bench hung its Johnson sources on new floating nodes and failed on a singular matrix at xdut.xtia.xcore.xfb.r9.

Cause: the extracted core is one flat subcircuit. Its inner nets are named as in the schematic with the path joined by underscores (xfb_fb, xfb_nz, and xfb_r1 to xfb_r15 from labels in the layout, without which they get names from their position). signoff renames xdut.x1.n to xdut.x1_n only where the instance of the extracted cell begins the path, and the benches reach the core through davrin_tia (xdut.xtia.xcore and xdut.xcore). The second network of the noise and square benches is davrin_fbnet, which only the core's schematic netlist defines.

Fix: with the core extracted, the benches must write the flat names (xdut.xtia.xcore.xfb_r1 and so on, xdut.xtia.xcore.xfb_fb, xdut.xtia.xcore.xfb_nz, and xdut.xcore.xfb_fb in the loop bench) and include a netlist of davrin_fbnet written as a subcircuit. A copy of the benches with both changes ran at tt: bandwidth 82.1 kHz with no peaking, margin 69.4 and 56.1 deg at 10 and 30 pF, noise 23.4 pA with a Johnson floor of 9.1 pA, and 10.0045 MOhm within 0.098 % of the network's own resistance.
