// gate netlist in the flow's style, for tests/test_gates.py
module davrin_seq (clk,
    range,
    ready,
    rst_n,
    series_on,
    shunt_on);
 input clk;
 input range;
 output ready;
 input rst_n;
 output series_on;
 output shunt_on;

 wire net1;
 wire \count[3] ;

 sky130_fd_sc_hd__dfrtp_1 \count[3]$_DFF_PN0_  (.CLK(clk),
    .D(range),
    .RESET_B(rst_n),
    .Q(\count[3] ));
 sky130_fd_sc_hd__inv_1 _10_ (.A(\count[3] ),
    .Y(net1));
 sky130_fd_sc_hd__nand2_1 _11_ (.A(net1),
    .B(1'b1),
    .Y(ready));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__inv_1 _12_ (.A(net1),
    .Y(series_on));
 assign shunt_on = net1;
endmodule
