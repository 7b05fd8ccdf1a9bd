A glitch on ready as the synchroniser caught up
===============================================

The first version of the sequencer formed ``ready`` from a settled flag, the applied range against ``range_sync``, and the raw ``range`` against ``range_sync``, all in one gate. The Icarus testbench (rtl/davrin_seq_tb.sv, run by benches/logic.py) reported 433 failures, the first "ready 67 clocks after the last close" at 68.5 us, right after the first change of the request.

Cause: on the edge where ``range_sync`` takes the new request, the raw comparison turns true while the applied-range term turns false. Icarus evaluated them one after the other and ``ready`` rose for a delta cycle. Gates would do the same for a few hundred picoseconds, because two paths from one flop race into one AND.

Fix: the settled flag and the applied-range check moved into a register (``ready_q``), which also needs the first synchroniser stage to agree with ``range_sync``, and the raw request is compared with ``range_late``, one edge behind ``range_sync``. ``ready_q`` has then fallen one edge before the comparison comes true again, so only one input of the output gate moves at any edge.

A request pulse that a clock edge samples still lets ``ready`` come back for up to one clock after the pulse ends, with the switches on the raw request, before the new sequence starts. The testbench accepts a rise within one clock of a fall, and checks the full count for every other rise.
