False operating points of res_xhigh_po
======================================

After the OTA's sinks were resized, the ac and power benches at tt (signoff run, schematic) found an operating point with Rf's segments at hundreds of volts and ``vout`` at 2.68 V, and some offset samples stopped with an arithmetic error in the resistor's equation.

Cause: the PDK's res_xhigh_po is a behavioural resistor whose voltage coefficient turns its resistance negative across kilovolts. Newton's method from zero can converge there, and the circuit's high-impedance input node gives it little to hold on to.

Fix: the benches guide the operating point with initial guesses on ``iin``, ``vout`` and Rf's segments, and the configuration sets source stepping (gminsteps = 0), which ramps the supplies as a power-up does. The offset bench powers the circuit up from an all-zero state and solves no operating point. The operating-point check in the small-signal benches reports no figure for a state out of its window, so a false point can't pass.
