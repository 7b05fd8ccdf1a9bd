Noise into a node on the implicit ground went unfiltered
========================================================

The first model bench that printed noise gave 699 pA against 15.2 pA for the transistors at tt (``signoff sim signoff/davrin.toml model --corner tt``). The model's vref noise, which should fall above its 57 Hz filter pole, reached the output flat, and changing vref_pole changed nothing.

Cause: the filter's node was written as ``I(envref) <+ ...``, a branch to the implicit ground. A noise source on such a branch reaches ngspice's output unshaped by the circuit, while its ac response is right. A module with the same filter referred to a port by name shaped the noise as expected.

Fix: every inner node of the model is referred to vss by name. The noise then agreed with the transistors to 0.8 % at tt, and a test drives vref noise alone through its pole.
