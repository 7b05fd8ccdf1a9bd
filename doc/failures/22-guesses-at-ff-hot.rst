Initial guesses upset the extracted core at ff_hot
==================================================

In ``signoff run signoff/davrin_core.toml`` the pm row at ff_hot gave no value for any input capacitance, with ngspice's "Error: 5.67038e+157, 2 out of range for ^" in the body of one Rf segment (extracted layout). The same deck had passed in the run before, when the layout differed only in its wiring.

Cause: the loop deck for the drawn core first carried the loop bench's initial guesses, on fb and on every junction of Rf. During source stepping they drove one segment of the kit's behavioural res_xhigh_po outside the range of its expression. ngspice went on and reached the right operating point, but the error line voids the run.

Fix: benches/loop_core.sp sets no initial guesses. Source stepping alone reaches the working point at all three corners, and the operating-point check in benches/post.py refuses any other. The pm row then read 54.1 to 71.1 deg over the corners and input capacitances.
