A dc sweep of the light found false points
==========================================

The first linearity deck swept the light with ``dc ilight 0 200n 1n``. At ss_cold (ngspice on the schematic) it read a linearity error of 2.7 %, where tt and ff_hot read 0.023 %. At 90 nA it had ``vout`` at 0.03 V with ``iin`` at 12.4 V. The same sweep on the first circuit read 1840 %, with ``vout`` alternating by 0.25 V from point to point above 40 nA.

Cause: the sweep never continued from its last point. Every one of its 201 points failed to converge there and fell back to source stepping, which starts from zero and can end on one of res_xhigh_po's false operating points (note 06). A sweep in 0.1 nA steps did the same, and ``itl2=1000`` only made it take 6 minutes.

Fix: the bench solves one operating point for each of 33 levels, from the nodesets with source stepping, as the other benches do, and the post checks each level up to the first one past 1.45 V: the supply current and vref in their window, ``iin`` within 5 mV of vref, and ``vout`` inside the rails. A false point there gives no figure.
