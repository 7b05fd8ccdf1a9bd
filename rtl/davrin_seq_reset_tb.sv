// Reset test of davrin_seq: every output must be known from the moment reset
// is asserted, before any clock edge, and on every clock after its release.

`timescale 1ns / 1ps

module davrin_seq_reset_tb;

    localparam real PERIOD = 1000.0;
    // release to the series close: two reset synchroniser edges and the gap,
    // and the settling count after it
    localparam int CLOSE_EDGE = 2 + 4;
    localparam int READY_EDGE = CLOSE_EDGE + 64;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic range = 1'b1;
    wire ready;
    wire series_on;
    wire shunt_on;

    logic [2:0] unknown = 3'b000;
    integer checks = 0;
    integer failures = 0;
    integer edges = 0;
    integer close_edge = -1;
    integer ready_edge = -1;

    davrin_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .range(range),
        .ready(ready),
        .series_on(series_on),
        .shunt_on(shunt_on)
    );

    task automatic check(input string when);
        logic [2:0] now;
        now = {ready === 1'bx || ready === 1'bz,
               series_on === 1'bx || series_on === 1'bz,
               shunt_on === 1'bx || shunt_on === 1'bz};
        if (now != 3'b000 && unknown == 3'b000)
            $display("first unknown at %0t (%s): ready %b series_on %b shunt_on %b",
                     $time, when, ready, series_on, shunt_on);
        unknown = unknown | now;
        checks = checks + 1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Every flop starts unknown. Reset with the clock held low.
        #100 rst_n = 1'b0;
        #10 check("in reset, no clock");
        // both devices open in reset; the shunt closes after the gap
        if (series_on !== 1'b0 || shunt_on !== 1'b0 || ready !== 1'b0) begin
            $display("reset state wrong: ready %b series_on %b shunt_on %b", ready, series_on, shunt_on);
            failures = failures + 1;
        end

        // clocks in reset, then release with the 1 MOhm range requested
        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            check("in reset, clocked");
        end
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (100) begin
            #(PERIOD / 2) clk = 1'b1;
            edges = edges + 1;
            #(PERIOD / 4) check("after reset, high clock");
            if (series_on === 1'b1 && close_edge < 0) close_edge = edges;
            if (ready === 1'b1 && ready_edge < 0) ready_edge = edges;
            #(PERIOD / 4) clk = 1'b0;
        end
        if (series_on !== 1'b1 || shunt_on !== 1'b0 || ready !== 1'b1) begin
            $display("no settled 1 MOhm range after reset: ready %b series_on %b shunt_on %b",
                     ready, series_on, shunt_on);
            failures = failures + 1;
        end

        if (close_edge != CLOSE_EDGE || ready_edge != READY_EDGE) begin
            $display("series_on closed on edge %0d and ready rose on edge %0d after the release, not %0d and %0d",
                     close_edge, ready_edge, CLOSE_EDGE, READY_EDGE);
            failures = failures + 1;
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown[0] + unknown[1] + unknown[2]);
        $finish;
    end

endmodule
