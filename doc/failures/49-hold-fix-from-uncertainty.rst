Hold repair from an oversized clock uncertainty
===============================================

The first run of scripts/flow.py routed 101 cells where synthesis gave 58, and 34 of the additions were sky130_fd_sc_hd__dlygate4sd3_1 hold buffers between the synchroniser's flops and in the counters.

Cause: the SDC set a clock uncertainty of 0.5 ns, which OpenSTA applies to hold as well as to setup. With HOLD_SLACK_MARGIN at 0.2 ns the repair had to hold every short path to 0.7 ns at the fast corner, where a flop's clock-to-output time is about 0.25 ns.

Fix: an uncertainty of 0.1 ns and a hold margin of 0.1 ns. The flow now routes 67 cells with 0.13 ns of hold slack at the fast corner, and the transistor-level netlist is a third smaller. The ten cells beyond synthesis are the clock tree (four), port buffers (five) and one placement buffer.
