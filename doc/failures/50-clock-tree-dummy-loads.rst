Dummy loads of the clock tree
=============================

The first run of scripts/gates.py on the flow's 6_final.v stopped with "clkload0: pin X of sky130_fd_sc_hd__clkbuf_1 is not connected".

Cause: the clock tree builder balances its leaves with buffers whose outputs go nowhere, and the gate netlist leaves such a pin out of the instance. The script treated every missing pin as an error, because a missing input would float in SPICE.

Fix: the script reads each cell's output pins from the kit's Liberty (tt, 1.80 V) and gives an unconnected output a node of its own. A missing input is still an error, which tests/test_gates.py checks.
