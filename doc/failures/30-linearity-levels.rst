Linearity levels that solved nothing
====================================

Once the folding sinks, the stage-2 input and the bias had changed, the linearity bench at ss_cold (signoff sim, schematic) gave no figure: at 35 nA, iin sat 11.4 mV off vref. Ten of its 33 levels showed vout near 1.68 V, vref at 0.27 V instead of 0.244 V, and currents at iin that did not balance.

Cause: each level was a separate operating point. At those levels source stepping failed, and ngspice fell back on its transient operating point, which stopped at a state that was not a solution of the circuit. The same level solved alone converged, and a reset before each level did not help.

Fix: the bench ramps the light from the operating point in the dark over 2 ms, and post.py takes vout at every whole nanoampere of the ramp. The loop's lag shifts the curve along the light axis and leaves both slopes unchanged. Every raw sample below the top is still checked for a working state. The error read 0.023 % at every corner, as the separate levels had before the change.
