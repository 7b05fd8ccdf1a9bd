A longer bias mirror shifted the bias current
=============================================

To cut the 1/f noise that vref carries into the 1 MOhm range, MB3, MB4 and MB13 were drawn at twice their length and width (4/8 um and 40/8 um). Supply power at tt rose from 51.4 to 59 uW, vref from 0.30 to 0.34 V, and MB2 at 320/8 um made it 67 uW (power bench, schematic).

Cause: the mirror's copies of MB4 (the tail, the cascode and clamp biases, MDP) stayed at 4 um, and the beta multiplier's current depends on how exactly MB3 copies MB4 at their different drain voltages, which the longer pair changed.

Fix: MB3 and MB4 are each built of four units of the old size, two in parallel on top of two in parallel (MB3T on MB3, MB4T on MB4), which keeps the unit's W/L and quadruples its area. Power at tt went back to 52.8 uW, and the vref path's noise in the 1 MOhm range fell from 17.0 to 12.1 pA at tt and from 25.4 to 18.2 pA at ff_hot (noise_range bench, schematic). MB13 keeps its size.
