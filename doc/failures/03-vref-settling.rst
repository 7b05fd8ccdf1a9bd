vref took 330 us to settle
==========================

The first startup run at tt (signoff sim, schematic) gave ready_us = 333 us against the 100 us limit.

Cause: the bypass across the 10 MOhm filter resistor worked, but the unfiltered node itself charged the 20 pF filter capacitor from a 0.45 uA source into 675 kOhm, a 13.5 us time constant. The timer let go after 33 us with vref 42 mV short, and that residual then decayed with the filter's 200 us.

Fix: the unfiltered node is fed ten times the unit current into 67.5 kOhm, which keeps 0.30 V and brings its time constant with the filter capacitor to 1.35 us. This costs 4 uA.
