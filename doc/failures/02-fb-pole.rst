The fb pole took 30 degrees at 0 pF
===================================

With the planned network (Rc 77 kOhm, Rz 215 kOhm, Cc 11 pF) the loop had 29 deg of margin with no photodiode at tt (loop bench, schematic). Taking the well's capacitance out of the netlist raised it to 52 deg.

Cause: the well under Rf, modelled with the PDK's n-well junction at 7000 um2 and 470 um of edge, is about 0.8 pF at 0.3 V, not 0.55 pF. With Cf,eff in series with the input it puts the pole of ``fb`` near 3.5 MHz, close to the 1.2 to 1.9 MHz crossover.

Fix: Cc was doubled to 22.5 pF and Rc and Rz halved to 38.5 and 107 kOhm, so the time constants stay and Rc || Rz falls to 28 kOhm. The ``fb`` pole moved to 5 MHz at tt and the 0 pF margin to 61 deg (signoff run, schematic). With the later, larger input pair the margin reads 59 deg.
