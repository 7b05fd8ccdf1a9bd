The range-switching bench at transistor level
=============================================

The first range-switching bench ran the sequencer's gate netlist as kit transistors beside the whole circuit, with ``.options trtol=1`` that the flops need (note 52). ``signoff sim signoff/davrin.toml switch_range --corner tt`` stopped at signoff's 30 minute limit, and a 20 us piece of the same deck took 116 s, so the 450 us run would take about 40 minutes a corner.

Cause: every clock edge forces steps of about a nanosecond through the whole analog circuit, and the tighter truncation keeps them small.

Fix: the bench runs the same gate netlist in d_cosim with the kit's Verilog cell models, and only the T-switches and the amplifier are simulated as transistors. A corner takes about a minute. The transistor-level run of the sequencer alone stays a make target (``make seq-gates``).
