A transistor-level run stepped across the clock edge
====================================================

The first run of scripts/seq_gates.py at tt, on the flow's gate netlist as SPICE, opened the shunt and then never closed the series device. The gap counter ran 1, 2, 3, 1, 2, 3 and never reached the state that closes the switch, and `ready` never rose after the first request.

Cause: ngspice's default truncation tolerance (trtol = 7) let it take steps of 0.3 ns across a clock edge. In one such step `shunt_q` fell and the next-state logic of `gap_count[0]` settled before the leaf clock had crossed half the supply, so the counter's flop took the value that its own edge had just launched. The same netlist passed the Icarus testbench with unit delays, and a rerun of the first 80 us with trtol = 1 counted 0 to 3 and closed the series device after exactly 4 clocks.

Fix: the deck sets trtol = 1. The whole 245 us run then takes about 6 minutes at each corner, and the sequence matches the RTL at tt, ss_cold and ff_hot. Any transistor-level bench that includes the sequencer needs the same option.
