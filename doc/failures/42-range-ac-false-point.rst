ac_range at ff_hot on a false operating point
=============================================

The first ac_range run at ff_hot (``signoff sim signoff/davrin.toml ac_range --corner ff_hot``) stopped in source stepping with "4.57801e+187, 2 out of range for ^".

Cause: the deck set initial guesses for the network and the range's resistor nodes only. With the range on, out1 and the Miller switch's nodes start from zero, and source stepping passed through a state far outside the rails, where an expression in the kit's models overflowed. signoff voids a run on any ngspice error.

Fix: initial guesses of 0.85 V on out1 and on the Miller switch's two nodes, 0.3 V on out2 and 0 V on the complement of series_on. With the first of these alone, a later run with wider range switches again printed the same error at ff_hot, so the deck sets all of them. The operating point is then found at every corner without an error, with vout 0.363 V at ff_hot.
