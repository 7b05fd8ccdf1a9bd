Miller capacitors ten times too small
=====================================

The first netlist crossed at 6.8 MHz with no input capacitance and had a negative phase margin (-8 deg at tt, schematic, first bench run).

Cause: Cm1 and Cm2 were sized as W = L = 7.9 um and 5 um, which we took for about 1.3 pF and 0.5 pF. The MIM gives 2 fF/um2, so they were 0.13 pF and 0.05 pF, and the amplifier's ft was ten times the plan's.

Fix: the sizes follow from C = 2 fF/um2 x (W + 0.15 um)(L + 0.15 um). Cm1 is now 22.8 um square (1.05 pF) and Cm2 7 um square (0.1 pF).
