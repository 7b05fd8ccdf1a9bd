Offset sigma of 2.1 mV with a 90 x 1 um pair
============================================

With the planned 90 x 1 um pair the offset row read a sigma of 2.1 mV at tt (30 seeded samples, schematic), against the plan's 1.5 mV. The row itself was met, at 6.7 mV for 3 sigma.

Cause: the low-Vt pair. At four times the area (180 x 2 um) the sigma fell to 1.43 mV, which puts about 1.75 mV on the pair and 1.1 mV on the rest.

Fix: the pair is 180 x 2 um, the same W/L and so the same gm1 in weak inversion. Its gate capacitance rose from 0.16 to 0.63 pF, so CIN shrank from 1.2 to 0.74 pF to keep about 1.4 pF on ``iin``. In signoff run on the schematic, the noise at tt went from 24.0 to 23.2 pA and the 30 pF margin from 54.6 to 55.4 deg.
