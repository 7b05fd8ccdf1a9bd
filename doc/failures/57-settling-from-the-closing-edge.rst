Range settling timed from the closing edge
==========================================

In the schematic runs of ``make datasheet`` at commit 33f42b8, switch_range at ff_hot gave no figure: the post found vout never outside 5 mV of its settled level after the shunt closed, so there was nothing to time. With the core extracted the same settling was 0.12 us, close to the same edge.

Cause: the bench timed the settling from the closing edge of the T-switch. Going back to the 10 MOhm range, vout starts to move when the series device opens, and at ff_hot it had settled during the 4 us gap.

Fix: the settling is timed from the opening edge, where vout always starts to move. The tests of the measurement expect the gap in the settling time. The next CI run gave 4.1 to 11.2 us back to 10 MOhm and 11.4 to 17.1 us into 1 MOhm.
