A transistor-level run stepped across the clock edge
====================================================

The first run of scripts/seq_gates.py at tt, on the flow's gate netlist as SPICE, opened the shunt and then never closed the series device. The gap counter ran 1, 2, 3, 1, 2, 3 and never reached the state that closes the switch, and ``ready`` never rose after the first request.

Cause: ngspice's default truncation tolerance (trtol = 7) let it take steps of 0.3 ns across a clock edge. In one such step ``shunt_q`` fell and the next-state logic of ``gap_count[0]`` settled before the leaf clock had crossed half the supply, so the counter's flop took the value that its own edge had just launched. The same netlist passed the Icarus testbench with unit delays, and a rerun of the first 80 us with trtol = 1 counted 0 to 3 and closed the series device after exactly 4 clocks.

With trtol = 1 alone, ff_hot still went wrong in another way: the gap lasted 2 us and ``ready`` rose 23 us after a request, because flops changed near the falling clock edge while their leaf clock was still high. A rerun of the first 75 us with reltol = 1e-4 as well (the value that signoff's own runs use) clocked every flop on the rising edge only.

Fix: the deck sets trtol = 1 and reltol = 1e-4. Any transistor-level bench that includes the sequencer needs the same tolerances.
