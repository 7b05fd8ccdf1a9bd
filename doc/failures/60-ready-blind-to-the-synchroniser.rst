The testbench passed a ready blind to the synchroniser
======================================================

A copy of rtl/davrin_seq.sv in which ``ready`` came from the raw request and the switches alone, with the settling count running whenever one device was closed, passed the Icarus testbench with no failures, in a run of vvp on the copy with rtl/davrin_seq_tb.sv.

Cause: every check of ``ready`` compared the switches with the raw request. After a request pulse that one clock edge samples, the raw request is back at the applied range while the synchroniser still holds the pulse, and in that copy ``ready`` stayed high for the clock in which the synchronised request asked for the other range. Against the raw request that looked right.

Fix: the testbench keeps its own two-flop copy of the request synchroniser. ``ready`` high while the applied range differs from that copy, or fewer than 64 clocks after the copy or the switches last changed, is a failure. The same copy now gives 4 failures, the first at 556.5 us, and it is planted as the fault seq_ready_ignores_sync. The correct RTL and the flow's gate netlist still give none.
