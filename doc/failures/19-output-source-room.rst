The output source ran out of room at 1.7 V
==========================================

At ff with 1.7 V and 85 C, the output stage's source M2 kept 50 mV above its Vdsat only up to ``vout`` = 1.461 V, 11 mV above the top of the output range (operating points at 4 nA steps, ngspice, schematic).

Cause: M2's gate is on vbp, so it works at the overdrive of the bias's unit diode, and its Vdsat (0.188 V there) is the unit's whatever its width and length. Fourteen units of 2 x 4 um only set its current.

Fix: M2 is a high-Vt PMOS, 56 x 4 um in 28 fingers. At the same vbp it carries 0.49 to 0.52 times the current of the standard device of the same size over the corners, so twice the width gives the same 6 uA in weaker inversion. Vdsat falls to 0.149 V, and 50 mV of room now reaches 1.501 V at that crossing, with 101 mV at 1.45 V. At tt, ss_cold and ff_hot the room at 1.45 V is 234, 168 and 300 mV. The loop's margins did not move (note 18), and the supply power at tt is 48.5 uW.
