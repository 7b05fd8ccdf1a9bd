// Range sequencer for the T-switches of the 1 MOhm range. The host's range
// request is synchronised by two flops. On a change of the synchronised request
// the closed device is opened first, both stay open for GAP clocks, and then
// the other device closes, so series_on and shunt_on are never high together.
// ready is raised SETTLE clocks after the last close, and drops at once while
// the raw request, the synchronised request and the applied range disagree.
// A reset opens both devices at once and the shunt closes after the gap, so
// break before make holds through a reset in the 1 MOhm range too. rst_n
// reaches only a two-flop reset synchroniser, whose output falls with rst_n
// and rises on the second clock edge after its release, and resets the rest.

`timescale 1ns / 1ps

module davrin_seq #(
    // Break before make. The switch gates turn off in tens of ns, so 4 clocks
    // (4 us at 1 MHz) leave a wide margin even for a much faster host clock,
    // and the T's middle node floats for no longer than that.
    parameter int GAP = 4,
    // vout settles to 5 mV within 14 us of the first switch edge at every
    // corner, and to 1.1 mV within 25 us of the request on the model, so 64
    // clocks of the 1 MHz host clock leave more than twice that.
    parameter int SETTLE = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range,
    output logic ready,
    output logic series_on,
    output logic shunt_on
);

    localparam int GAP_BITS = $clog2(GAP + 1);
    localparam int SETTLE_BITS = $clog2(SETTLE + 1);

    logic reset_meta_n;
    logic reset_sync_n;
    logic range_meta;
    logic range_sync;
    logic range_late;
    logic series_q;
    logic shunt_q;
    logic [GAP_BITS-1:0] gap_count;
    logic [SETTLE_BITS-1:0] settle_count;
    logic ready_q;

    logic wrong_closed;
    logic both_open;
    logic on_request;
    logic stable;

    assign wrong_closed = range_sync ? shunt_q : series_q;
    assign both_open = !series_q && !shunt_q;
    assign on_request = range_sync ? (series_q && !shunt_q) : (shunt_q && !series_q);
    assign stable = on_request && (range_meta == range_sync) && (range_sync == range_late);

    // reset synchroniser
    // These two flops are the only ones on rst_n. Their clear takes
    // reset_sync_n low at once, with the clock stopped too, so the switches
    // open at once. The release reaches the rest on a clock edge only.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // request synchroniser
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            range_late <= 1'b0;
        end else begin
            range_meta <= range;
            range_sync <= range_meta;
            range_late <= range_sync;
        end
    end

    // switch sequence
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            series_q <= 1'b0;
            shunt_q <= 1'b0;
            gap_count <= '0;
        end else if (wrong_closed) begin
            series_q <= 1'b0;
            shunt_q <= 1'b0;
            gap_count <= '0;
        end else if (both_open) begin
            if (gap_count >= GAP_BITS'(GAP - 1)) begin
                series_q <= range_sync;
                shunt_q <= !range_sync;
                gap_count <= '0;
            end else begin
                gap_count <= gap_count + 1'b1;
            end
        end
    end

    // settling count
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            settle_count <= '0;
            ready_q <= 1'b0;
        end else if (!stable) begin
            settle_count <= '0;
            ready_q <= 1'b0;
        end else if (settle_count >= SETTLE_BITS'(SETTLE - 1)) begin
            ready_q <= 1'b1;
        end else begin
            settle_count <= settle_count + 1'b1;
        end
    end

    assign series_on = series_q;
    assign shunt_on = shunt_q;

    // The raw request takes ready down at once, before the synchroniser sees
    // it, and also with the clock stopped. It is compared with range_late,
    // one edge behind range_sync, so ready_q has already fallen when the
    // comparison comes true again and ready cannot glitch high.
    assign ready = ready_q && (range == range_late);

endmodule
