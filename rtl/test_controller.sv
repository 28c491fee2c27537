// ----------------------------------------------------------------------------
// test_controller.sv   hensd test mode: settle, count, send, compare
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       bit_in,
    input  logic [8:0] win_lo,
    input  logic [8:0] win_hi,
    output logic       sout,
    output logic       pass
);

    localparam int SETTLE_CLOCKS = 64;
    localparam int COUNT_CLOCKS  = 256;
    localparam int FRAME_BITS    = 10;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SEND, DONE} state_t;

    // test synchroniser, on the free-running clock
    logic test_meta, test_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end

    // clock gate
    // The gate stays open while busy, so that the sequencer sees test fall
    // and clears itself on the next edge.
    state_t state;
    logic   gated_clk;

    clock_gate gate (
        .clk       (clk),
        .enable    (test_sync || state != IDLE),
        .gated_clk (gated_clk)
    );

    // sequencer
    logic [8:0] timer;
    logic [8:0] count;
    logic [9:0] frame;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            count <= '0;
            frame <= '0;
            sout  <= 1'b0;
            pass  <= 1'b0;
        end else if (!test_sync) begin
            state <= IDLE;
            timer <= '0;
            count <= '0;
            frame <= '0;
            sout  <= 1'b0;
            pass  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    timer <= 9'(SETTLE_CLOCKS - 1);
                end

                SETTLE:
                    if (timer == 0) begin
                        state <= COUNT;
                        timer <= 9'(COUNT_CLOCKS - 1);
                        count <= '0;
                    end else
                        timer <= timer - 1'b1;

                COUNT: begin
                    count <= count + 9'(bit_in);
                    if (timer == 0) begin
                        state <= SEND;
                        timer <= 9'(FRAME_BITS - 1);
                        frame <= {1'b1, count + 9'(bit_in)};
                    end else
                        timer <= timer - 1'b1;
                end

                SEND: begin
                    sout  <= frame[9];
                    frame <= {frame[8:0], 1'b0};
                    if (timer == 0) begin
                        state <= DONE;
                        pass  <= win_lo <= count && count <= win_hi;
                    end else
                        timer <= timer - 1'b1;
                end

                DONE:
                    sout <= 1'b0;

                default:
                    state <= IDLE;
            endcase
        end

endmodule

// ----------------------------------------------------------------------------
// latch-based clock gate
// ----------------------------------------------------------------------------

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;

endmodule
