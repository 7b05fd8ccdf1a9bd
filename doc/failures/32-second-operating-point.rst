The network's resistance from a second operating point
======================================================

With the drawn core extracted, the square bench at ss_cold (signoff sim) gave no figure: the second instance of the feedback network read -3.83 MOhm.

Cause: the resistance was the slope between two operating points, at 20 and 40 nA. The first converged. For the second, source stepping failed and ngspice fell back on its transient operating point, which returned a state that solves nothing, as the linearity levels did (note 30). ngspice's tf command on the same deck ended in a segmentation fault. An ac point at 1 mHz gave the right resistance, but in CI (signoff run, extracted core) the ac's own operating point and the transient's both fell back the same way at ss_cold, and signoff said so.

Fix: the square bench solves one operating point, the transient's own. The second network's Rc end is driven by a voltage that steps from 0.5 to 0.7 V at 700 us, and its resistance is the step over the change of current between settled windows before and after. A current drive would settle with Rf Cc, about 225 us, and read 8 to 21 % off. The noise bench needs no second network: its Johnson floor takes the network's resistance from the amplifier's own transimpedance at 10 Hz, where the loop gain makes it the network's DC resistance. No operating point of either bench now falls back, and the function row reads 0.021 to 0.035 % (signoff sim, extracted core).
