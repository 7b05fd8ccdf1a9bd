series_on and shunt_on cross at a reset in the 1 MOhm range
===========================================================

The first version of scripts/seq_gates.py called any crossing of ``series_on`` and ``shunt_on`` above a tenth of the supply an overlap, and failed at tt: at a reset asserted in the 1 MOhm range the falling ``series_on`` and the rising ``shunt_on`` crossed at 331 mV, with 20 fF on each.

Cause: the asynchronous reset clears ``series_q`` and sets ``shunt_q`` at the same moment. The gate on ``shunt_on`` holds it low until ``series_q`` has fallen, which gives one gate delay and no counted gap. Every change of range made by the clock keeps its 4 us gap.

The check now fails only where both controls are above half the supply together, and prints the crossing. With the tolerances of note 52 (trtol = 1, reltol = 1e-4) ``make seq-gates`` gave, for that first logic:

=======  ===============  ==============  ========
Corner   series_on falls  shunt_on rises  Crossing
=======  ===============  ==============  ========
tt       0.90 ns          1.06 ns         343 mV
ss_cold  1.66 ns          2.06 ns         73 mV
ff_hot   0.62 ns          0.70 ns         515 mV
=======  ===============  ==============  ========

The times are from ``rst_n`` falling to each control crossing half the supply.

Fix: a reset now opens both devices at once, and the shunt closes after the counted gap once the clock runs (DR30). R2's far end is open from the reset on, so the amplifier is in the 10 MOhm range at once, and break before make holds through a reset in either range. The testbench and the reset test expect both controls low in reset and the shunt closed GAP clocks after the release.
