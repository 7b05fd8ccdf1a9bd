The testbench took the gap from the module
==========================================

A copy of rtl/davrin_seq.sv with GAP = 3 passed the Icarus testbench with no failures, in a run of vvp on the copy with rtl/davrin_seq_tb.sv.

Cause: the testbench instantiated the sequencer with ``.GAP(GAP)`` and ``.SETTLE(SETTLE)`` from its own parameters, so it checked the module against whatever the module was given, never against the intended counts.

Fix: the testbench instantiates the module with its defaults and keeps the expected 4 and 64 as its own constants. The same copy now gives 420 failures, and one with GAP = 5 gives 16.
