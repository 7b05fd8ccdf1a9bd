The network's resistance from a second operating point
======================================================

With the drawn core extracted, the square bench at ss_cold (signoff sim) gave no figure: the second instance of the feedback network read -3.83 MOhm.

Cause: the resistance was the slope between two operating points, at 20 and 40 nA. The first converged. For the second, source stepping failed and ngspice fell back on its transient operating point, which returned a state that solves nothing, as the linearity levels did (note 30). ngspice's tf command on the same deck ended in a segmentation fault.

Fix: the square and noise benches take the network's resistance from one ac point at 1 mHz around 30 nA, from the network's own source, after the one operating point that every bench solves. At 1 mHz its capacitances are negligible, and a leakage current puts no offset on a small signal. At ss_cold it read 11.514 MOhm, as the ac bench's DC transimpedance does, and the function row read 0.023 % there (signoff sim, extracted core).
