Ports of the gate netlist in d_cosim
====================================

The first run of the range-switching bench with the flow's gate netlist in d_cosim (``signoff sim signoff/davrin.toml switch_range --corner tt``) printed no figure: the post found no opening of the shunt after the request. The shunt never closed after the reset, the series device closed at the request, and ``ready`` fell when the request went back.

Cause: d_cosim connects the ports in the order of the Verilog module, and the flow's 6_final.v lists them alphabetically (clk, range, rst_n, then ready, series_on, shunt_on). The bench had them in the RTL's order, so ``range`` drove the reset and ``rst_n`` the request.

Fix: the bench's bridges follow the netlist's order, with a comment beside them. The three corners then gave a gap of 4.0 us both ways, no overlap, and vout within 8 uV of its settled level when ``ready`` rose.
