// ----------------------------------------------------------------------------
// test_controller_reset_tb.sv   unknown outputs of the test controller after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_controller_reset_tb;

    localparam real PERIOD       = 390.625;
    localparam int  ENTRY_CLOCKS = 340;
    localparam int  SHOWN        = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       bit_in;
    logic [8:0] win_lo;
    logic [8:0] win_hi;
    wire        sout;
    wire        pass;

    test_controller dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .test   (test),
        .bit_in (bit_in),
        .win_lo (win_lo),
        .win_hi (win_hi),
        .sout   (sout),
        .pass   (pass)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ones pattern
    logic [7:0] lfsr = 8'h5b;

    always @(negedge clk)
        if (rst_n === 1'b1) begin
            bit_in = lfsr[0];
            lfsr   = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        end

    // ========================================================================
    // checks on every falling edge
    // ========================================================================

    int    unknowns = 0;
    int    checks   = 0;
    string phase    = "in reset";

    // Each output is tested alone, because Icarus 13 finds a concatenation of
    // nets unknown even when every bit is 0 or 1.
    always @(negedge clk) begin
        checks++;
        if ($isunknown(sout) || $isunknown(pass)) begin
            unknowns++;
            if (unknowns <= SHOWN)
                $display("UNKNOWN %-24s t = %9.3f us  sout %b  pass %b",
                         phase, $realtime / 1000.0, sout, pass);
        end
    end

    // ========================================================================
    // stimulus
    // ========================================================================

    task automatic low_phase();
        @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Every input but rst_n stays unknown until the release.
    initial begin
        rst_n = 1'b0;
        clocks(4);

        low_phase();
        rst_n  = 1'b1;
        test   = 1'b0;
        win_lo = 9'd100;
        win_hi = 9'd160;
        phase  = "test low";
        clocks(64);

        low_phase();
        test  = 1'b1;
        phase = "test high";
        clocks(ENTRY_CLOCKS);

        // second reset, released with test already high
        low_phase();
        rst_n  = 1'b0;
        test   = 1'bx;
        bit_in = 1'bx;
        win_lo = 'x;
        win_hi = 'x;
        phase  = "in reset";
        clocks(4);

        low_phase();
        rst_n  = 1'b1;
        test   = 1'b1;
        win_lo = 9'd0;
        win_hi = 9'd256;
        phase  = "released with test high";
        clocks(ENTRY_CLOCKS);

        low_phase();
        test  = 1'b0;
        phase = "test low again";
        clocks(16);

        if (checks < 2 * ENTRY_CLOCKS + 80)
            $fatal(1, "only %0d checks were made", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
