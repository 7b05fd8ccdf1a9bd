The forward amplifier's gain and its fit
========================================

Three slips came up while the forward amplifier was first fitted (model bench at tt).

- The gain read as vout over the input in the voltage injection alone rose again above 3 MHz and never fell through one. There the output stage's own impedance, driven by the network's current, sets vout. The bench now uses both of the loop bench's injections, which give gain and output impedance apart. The output impedance is 20 Ohm at 5 kHz and 640 Ohm at 1 MHz against about 145 kOhm into the network, so the model leaves it out.
- Three real poles fitted the gain only to 4.2 dB and 9 deg up to 10 MHz. A dominant pole, a complex pair and a right-half-plane zero, as nested Miller compensation gives, fit it to 0.06 dB and 0.05 deg.
- The bench printed figures from a model card with f0, q and fz before the Verilog-A module had them, because ngspice only warns of a model parameter that it does not know. The bench now fails on that warning.
