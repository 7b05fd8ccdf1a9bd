vraw followed the supply
========================

A DC sweep of davrin_bias alone at tt (schematic) showed vraw moving from 0.291 V at 1.4 V to 0.302 V at 1.9 V, about 22 mV/V. Once the bypass is armed from a supply check near 1.5 V, that much drift during the rest of a 1 ms ramp would stay in the filter for milliseconds.

Cause: MB2's drain is vbp, which sits one Vsg below vdd, so its Vds follows the supply. In weak inversion the drain voltage moves MB2's current, and the beta multiplier's loop passes that on to every mirror. Holding MB2's drain at a fixed 0.6 V in a test netlist cut the drift to 3.4 mV/V.

Fix: MC2, a cascode with its gate on vcn, holds MB2's drain near 0.27 V. The drift is now 3.7 mV/V above 1.5 V at tt, and every bias current in the circuit gains the same line regulation. RB went from 50 to 48 um to keep the unit current at 0.45 uA.
