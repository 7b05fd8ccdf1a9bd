// Self-checking testbench of davrin_seq: prints every failed check and ends
// with "failures = N".

`timescale 1ns / 1ps

module davrin_seq_tb;

    // expected counts, kept apart from the module's defaults on purpose
    localparam int GAP = 4;
    localparam int SETTLE = 64;
    localparam real PERIOD = 1000.0;
    // raw change to the opening edge: two synchroniser edges, then the open
    localparam int SYNC_EDGES = 3;
    // release of rst_n to the first edge that counts the gap
    localparam int RESET_EDGES = 2;
    // Outputs are checked this long after an edge or a change of the
    // request. A gate netlist with unit delays needs some tens of ns.
    parameter real CHECK = 1.0;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n = 1'b0;
    logic range = 1'b0;
    wire ready;
    wire series_on;
    wire shunt_on;

    integer failures = 0;
    integer edges = 0;
    integer open_edge = 0;
    integer close_edge = 0;
    integer ready_edge = -1;
    integer request_edge = 0;
    integer closes = 0;
    integer opens = 0;
    integer series_closes = 0;
    integer seed = 20260105;

    davrin_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .range(range),
        .ready(ready),
        .series_on(series_on),
        .shunt_on(shunt_on)
    );

    always #(PERIOD / 2) if (clock_running) clk = !clk;

    always @(posedge clk) edges = edges + 1;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0t: %s (series_on %b, shunt_on %b, ready %b, range %b)",
                 $time, what, series_on, shunt_on, ready, range);
    endtask

    // switch monitor
    logic [1:0] last_state = 2'b01;
    always @(series_on or shunt_on) begin
        if (series_on === 1'b1 && shunt_on === 1'b1)
            fail("series_on and shunt_on both high");
        if ((^{series_on, shunt_on}) === 1'bx && rst_n === 1'b1)
            fail("switch control unknown");
        if ({series_on, shunt_on} == 2'b00) begin
            open_edge = edges;
            opens = opens + 1;
        end else if (last_state == 2'b00) begin
            close_edge = edges;
            closes = closes + 1;
            if (series_on) series_closes = series_closes + 1;
            if (rst_n === 1'b1 && edges - open_edge < GAP)
                fail($sformatf("gap of %0d clocks, shorter than %0d", edges - open_edge, GAP));
        end else if (rst_n === 1'b1) begin
            fail($sformatf("switches went from %b to %b without both open",
                           last_state, {series_on, shunt_on}));
        end
        last_state = {series_on, shunt_on};
    end

    // ready monitor, sampled a little after any change so that updates in
    // one time step settle first
    always @(ready or series_on or shunt_on or range) begin
        #(CHECK);
        if (ready === 1'b1 && !(series_on === range && shunt_on === !range))
            fail("ready high while the applied range differs from the request");
        if (ready !== 1'b0 && ready !== 1'b1 && rst_n === 1'b1)
            fail("ready unknown");
    end

    always @(range) request_edge = edges;

    // The testbench's own two-flop copy of the request synchroniser. ready
    // may be high only while the applied range matches it and has done so
    // for the settling count, which the raw request alone cannot show.
    logic request_meta = 1'b0;
    logic request_sync = 1'b0;
    integer sync_edge = 0;

    always @(posedge clk) begin
        request_meta <= range;
        request_sync <= request_meta;
    end

    always @(request_sync) sync_edge = edges;

    always @(ready or series_on or shunt_on or request_sync) begin
        #(CHECK);
        if (ready === 1'b1) begin
            if (!(series_on === request_sync && shunt_on === !request_sync))
                fail($sformatf("ready high while the applied range differs from the synchronised request %b",
                               request_sync));
            if (edges - sync_edge < SETTLE || edges - close_edge < SETTLE)
                fail($sformatf("ready high %0d clocks after a change of the synchronised request, %0d after the last close",
                               edges - sync_edge, edges - close_edge));
        end
    end

    // A request pulse takes ready down for its own length. When an edge has
    // sampled it, ready_q falls on the next edge, so ready can come back
    // for part of a clock, with the switches still on the raw request, before
    // the new sequence starts. Only a rise after a longer low is a new count.
    integer fall_edge = -1;
    always @(negedge ready) fall_edge = edges;

    always @(posedge ready) begin
        ready_edge = edges;
        if (edges - fall_edge > 1) begin
            if (edges - close_edge != SETTLE)
                fail($sformatf("ready %0d clocks after the last close, not %0d",
                               edges - close_edge, SETTLE));
            if (edges - request_edge < SETTLE)
                fail("ready less than the settling count after a change of the request");
        end
    end

    // tasks
    task automatic clocks(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // Change the request a quarter period after an edge.
    task automatic request(input logic value);
        @(posedge clk);
        #(PERIOD / 4);
        range = value;
    endtask

    task automatic expect_state(input logic series, input logic shunt, input string what);
        if (series_on !== series || shunt_on !== shunt)
            fail($sformatf("%s: expected series_on %b shunt_on %b", what, series, shunt));
    endtask

    task automatic expect_ready(input logic value, input string what);
        if (ready !== value)
            fail($sformatf("%s: expected ready %b", what, value));
    endtask

    // One full change of range, timed edge by edge.
    task automatic change_range(input logic value, input string what);
        integer gap_opens;
        gap_opens = opens;
        request(value);
        #(CHECK) expect_ready(1'b0, {what, ": ready right after the request"});
        clocks(SYNC_EDGES - 1);
        #(CHECK) expect_state(!value, value, {what, ": before the open"});
        clocks(1);
        #(CHECK) expect_state(1'b0, 1'b0, {what, ": open"});
        if (opens != gap_opens + 1)
            fail({what, ": closed device did not open exactly once"});
        clocks(GAP - 1);
        #(CHECK) expect_state(1'b0, 1'b0, {what, ": last clock of the gap"});
        clocks(1);
        #(CHECK) expect_state(value, !value, {what, ": closed"});
        if (close_edge - open_edge != GAP)
            fail($sformatf("%s: gap of %0d clocks, not %0d", what, close_edge - open_edge, GAP));
        clocks(SETTLE - 1);
        #(CHECK) expect_ready(1'b0, {what, ": one clock before the settling count"});
        clocks(1);
        #(CHECK) expect_ready(1'b1, {what, ": after the settling count"});
    endtask

    // Wait for the request to be met and settled, with a limit.
    task automatic settle(input string what);
        integer waited;
        clocks(SYNC_EDGES + 1);
        waited = 0;
        while (ready !== 1'b1 && waited < 4 * (SYNC_EDGES + GAP + SETTLE)) begin
            clocks(1);
            waited = waited + 1;
        end
        #(CHECK);
        if (ready !== 1'b1)
            fail({what, ": never ready"});
        expect_state(range, !range, what);
    endtask

    initial begin
        integer i;
        integer steps;
        integer ready_before;
        integer closes_before;
        integer series_before;

        $timeformat(-9, 0, " ns", 0);

        // reset
        #(PERIOD * 2.3);
        #(CHECK) expect_state(1'b0, 1'b0, "in reset");
        expect_ready(1'b0, "in reset");
        rst_n = 1'b1;
        clocks(RESET_EDGES + GAP - 1);
        #(CHECK) expect_state(1'b0, 1'b0, "last clock of the gap after reset");
        clocks(1);
        #(CHECK) expect_state(1'b0, 1'b1, "shunt closed after reset");
        clocks(SETTLE - 1);
        #(CHECK) expect_ready(1'b0, "one clock before the count after reset");
        clocks(1);
        #(CHECK) expect_ready(1'b1, "count after reset");
        expect_state(1'b0, 1'b1, "after reset");

        // 10 MOhm to 1 MOhm and back
        change_range(1'b1, "10M to 1M");
        clocks(5);
        change_range(1'b0, "1M to 10M");
        clocks(5);

        // reversal in the gap: the shunt closes again and the series device never does
        series_before = series_closes;
        request(1'b1);
        clocks(SYNC_EDGES + 1);
        #(CHECK) expect_state(1'b0, 1'b0, "reversal in the gap: open");
        range = 1'b0;
        #(CHECK) expect_ready(1'b0, "reversal in the gap");
        settle("reversal in the gap");
        expect_state(1'b0, 1'b1, "reversal in the gap: back in 10M");
        if (series_closes != series_before)
            fail("reversal in the gap: the series device closed");

        // reversal in the count: ready never rises on the way
        change_range(1'b1, "to 1M before the reversal in the count");
        request(1'b0);
        clocks(SYNC_EDGES + GAP);
        #(CHECK) expect_state(1'b0, 1'b1, "in the count: 10M closed");
        clocks(20);
        ready_before = ready_edge;
        request(1'b1);
        settle("reversal in the count");
        expect_state(1'b1, 1'b0, "reversal in the count: in 1M");
        if (ready_edge - close_edge != SETTLE)
            fail("reversal in the count: ready not a full count after the last close");
        if (ready_edge == ready_before)
            fail("reversal in the count: no new rise of ready");

        // back to 10M
        change_range(1'b0, "1M to 10M before the pulses");

        // pulse between two edges: never sampled, ready dips for its length
        @(posedge clk);
        #(PERIOD * 0.1) range = 1'b1;
        #(CHECK) expect_ready(1'b0, "short pulse between edges");
        #(PERIOD * 0.3) range = 1'b0;
        #(CHECK) expect_ready(1'b1, "after a short pulse between edges");
        clocks(SYNC_EDGES + GAP + 2);
        expect_state(1'b0, 1'b1, "short pulse between edges");

        // pulse across one edge: caught for one clock, the shunt opens and closes again
        closes_before = closes;
        series_before = series_closes;
        @(posedge clk);
        #(PERIOD * 0.8) range = 1'b1;
        #(PERIOD * 0.4) range = 1'b0;
        settle("short pulse across an edge");
        if (closes != closes_before + 1 || series_closes != series_before)
            fail("short pulse across an edge: expected one reopen and close of the shunt");

        // stopped clock while the request changes
        @(negedge clk);
        clock_running = 1'b0;
        range = 1'b1;
        #(PERIOD * 20);
        expect_state(1'b0, 1'b1, "stopped clock, request changed");
        expect_ready(1'b0, "stopped clock, request changed");
        clock_running = 1'b1;
        settle("clock restarted");
        expect_state(1'b1, 1'b0, "clock restarted");

        // stopped clock in the gap
        request(1'b0);
        clocks(SYNC_EDGES + 1);
        @(negedge clk);
        clock_running = 1'b0;
        #(PERIOD * 20);
        expect_state(1'b0, 1'b0, "stopped clock in the gap");
        expect_ready(1'b0, "stopped clock in the gap");
        clock_running = 1'b1;
        settle("clock restarted after the gap");

        // reset in the 1 MOhm range and in the gap
        change_range(1'b1, "to 1M before a reset");
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(CHECK) expect_state(1'b0, 1'b0, "reset in 1M");
        expect_ready(1'b0, "reset in 1M");
        range = 1'b0;
        #(PERIOD * 2) rst_n = 1'b1;
        settle("after reset in 1M");
        request(1'b1);
        clocks(SYNC_EDGES + 1);
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(CHECK) expect_state(1'b0, 1'b0, "reset in the gap");
        range = 1'b0;
        #(PERIOD * 2) rst_n = 1'b1;
        settle("after reset in the gap");

        // reset in 1M with the clock stopped: both open at once and stay
        // open, and the shunt closes a full gap after the synchronised release
        change_range(1'b1, "to 1M before a reset with the clock stopped");
        @(negedge clk);
        clock_running = 1'b0;
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(CHECK) expect_state(1'b0, 1'b0, "reset with the clock stopped");
        expect_ready(1'b0, "reset with the clock stopped");
        range = 1'b0;
        #(PERIOD * 20);
        expect_state(1'b0, 1'b0, "reset held with the clock stopped");
        rst_n = 1'b1;
        #(PERIOD * 5);
        expect_state(1'b0, 1'b0, "reset released with the clock stopped");
        clock_running = 1'b1;
        clocks(RESET_EDGES + GAP - 1);
        #(CHECK) expect_state(1'b0, 1'b0, "last clock of the gap after a reset with the clock stopped");
        clocks(1);
        #(CHECK) expect_state(1'b0, 1'b1, "shunt closed after a reset with the clock stopped");
        settle("after a reset with the clock stopped");

        // random requests, each held over at least one edge, with the
        // monitors checking every change
        for (i = 0; i < 400; i = i + 1) begin
            steps = 1 + $urandom(seed) % (2 * (SYNC_EDGES + GAP + SETTLE));
            seed = seed + 1;
            clocks(steps);
            #(100 + $urandom(seed) % 800);
            seed = seed + 1;
            range = !range;
        end
        settle("after random requests");

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(PERIOD * 200000);
        fail("watchdog: the testbench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
