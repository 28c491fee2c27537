// ----------------------------------------------------------------------------
// test_controller_tb.sv   self-checking testbench of the test controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_controller_tb;

    localparam real PERIOD        = 390.625;
    localparam int  SETTLE_CLOCKS = 64;
    localparam int  COUNT_CLOCKS  = 256;
    localparam int  FRAME_BITS    = 10;
    localparam int  MAX_BITS      = 1 << 16;
    localparam int  SHOWN         = 20;

    // Ages count rising edges from the one that starts an entry, which is the
    // third edge after test rises: two for the synchroniser and one to leave idle.
    localparam int SYNC_EDGES    = 2;
    localparam int FIRST_COUNTED = SETTLE_CLOCKS + 1;
    localparam int LAST_COUNTED  = SETTLE_CLOCKS + COUNT_CLOCKS;
    localparam int FIRST_FRAME   = LAST_COUNTED + 1;
    localparam int LAST_FRAME    = LAST_COUNTED + FRAME_BITS;
    localparam int ENTRY_EDGES   = SYNC_EDGES + LAST_FRAME + 1;

    typedef enum {LOW_EDGE, HIGH_EDGE, ABOVE, BELOW, WIDE} window_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       bit_in;
    logic [8:0] win_lo;
    logic [8:0] win_hi;
    logic       sout;
    logic       pass;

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

    // ========================================================================
    // bitstream from the model
    // ========================================================================

    logic  stream [MAX_BITS];
    int    stream_length = 0;
    int    edge_index    = 0;
    string case_name     = "reset";

    initial begin : load
        string path;
        string line;
        int    file;

        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "no bitstream given, run with +bits=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the bitstream %s", path);

        while ($fgets(line, file) > 0) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line != "0" && line != "1")
                $fatal(1, "line %0d of %s is not 0 or 1: '%s'", stream_length + 1, path, line);
            if (stream_length == MAX_BITS)
                $fatal(1, "%s holds more than %0d bits", path, MAX_BITS);
            stream[stream_length] = line == "1";
            stream_length++;
        end
        $fclose(file);
        if (stream_length == 0)
            $fatal(1, "%s holds no bits", path);
    end

    // bit_in moves on the falling edge
    always @(posedge clk)
        edge_index++;

    always @(negedge clk) begin
        if (edge_index >= stream_length)
            $fatal(1, "the bitstream ends after %0d bits", stream_length);
        bit_in = stream[edge_index];
    end

    // Count that an entry will find if test rises in the low phase after
    // rising edge rise_index, with the stream fed as above.
    function automatic int planned_count(input int rise_index);
        int first;
        int total;

        first = rise_index + SYNC_EDGES + FIRST_COUNTED;
        if (first + COUNT_CLOCKS > stream_length)
            $fatal(1, "the bitstream is too short for an entry at clock %0d", rise_index);
        total = 0;
        for (int i = first; i < first + COUNT_CLOCKS; i++)
            total += stream[i];
        return total;
    endfunction

    // ========================================================================
    // reference
    // ========================================================================

    // age is -1 while idle. The reference samples test and bit_in on every
    // rising edge, as the synchroniser and counter must.
    int         age          = -1;
    logic       ref_meta     = 1'b0;
    logic       ref_sync     = 1'b0;
    int         ref_count    = 0;
    logic       ref_pass     = 1'b0;
    logic       gate_open    = 1'b0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            age       = -1;
            ref_meta  = 1'b0;
            ref_sync  = 1'b0;
            ref_count = 0;
            ref_pass  = 1'b0;
            gate_open = 1'b0;
        end else begin
            gate_open = ref_sync || age >= 0;
            age       = ref_sync ? age + 1 : -1;

            if (age <= 0) begin
                ref_count = 0;
                ref_pass  = 1'b0;
            end
            if (age >= FIRST_COUNTED && age <= LAST_COUNTED)
                ref_count += bit_in;
            if (age == LAST_FRAME) begin
                ref_pass = win_lo <= ref_count && ref_count <= win_hi;
                note_result();
            end

            ref_sync = ref_meta;
            ref_meta = test;
        end

    function automatic logic expected_sout();
        logic [8:0] count_bits;

        count_bits = 9'(ref_count);
        if (age == FIRST_FRAME)
            return 1'b1;
        if (age > FIRST_FRAME && age <= LAST_FRAME)
            return count_bits[LAST_FRAME - age];
        return 1'b0;
    endfunction

    function automatic logic expected_pass();
        return age >= LAST_FRAME && ref_pass;
    endfunction

    // ========================================================================
    // checks, half a clock after each rising edge
    // ========================================================================

    int failures     = 0;
    int gated_edges  = 0;
    int gated_seen   = 0;
    int frames       = 0;
    int frames_pass  = 0;
    int frames_fail  = 0;
    int at_low       = 0;
    int at_high      = 0;
    int under_low    = 0;
    int over_high    = 0;

    always @(posedge dut.gated_clk)
        gated_edges++;

    task automatic fail(input string what, input string seen, input string wanted);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %-24s t = %9.3f us  age %3d  %s is %s, expected %s",
                     case_name, $realtime / 1000.0, age, what, seen, wanted);
    endtask

    always @(negedge clk) begin
        if (sout !== expected_sout())
            fail("sout", $sformatf("%b", sout), $sformatf("%b", expected_sout()));
        if (pass !== expected_pass())
            fail("pass", $sformatf("%b", pass), $sformatf("%b", expected_pass()));
        if (age < 0 && dut.count !== '0)
            fail("count", $sformatf("%0d", dut.count), "0 while idle");
        if (age >= FIRST_FRAME && dut.count !== 9'(ref_count))
            fail("count", $sformatf("%0d", dut.count), $sformatf("%0d", ref_count));

        // Only the synchroniser runs while idle, and the rest must see every
        // edge while busy, including the one on which it finds test low.
        if (rst_n && (gated_edges - gated_seen) != int'(gate_open))
            fail("gated clock edges", $sformatf("%0d", gated_edges - gated_seen),
                 $sformatf("%0d", gate_open));
        gated_seen = gated_edges;
    end

    function automatic void note_result();
        frames++;
        if (ref_pass)
            frames_pass++;
        else
            frames_fail++;
        if (ref_count == win_lo && ref_count <= win_hi)
            at_low++;
        if (ref_count == win_hi && ref_count >= win_lo)
            at_high++;
        if (ref_count + 1 == win_lo)
            under_low++;
        if (ref_count == win_hi + 1)
            over_high++;
        $display("entry %-24s count %3d  window %3d to %3d  pass %b",
                 case_name, ref_count, win_lo, win_hi, ref_pass);
    endfunction

    // ========================================================================
    // stimulus
    // ========================================================================

    // Inputs move a quarter period after the falling edge, clear of both edges.
    task automatic low_phase();
        @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic set_window(input window_t kind, input int rise_index);
        int count;

        count = planned_count(rise_index);
        case (kind)
            LOW_EDGE:  begin win_lo = 9'(count);      win_hi = 9'(count + 7);  end
            HIGH_EDGE: begin win_lo = 9'(count - 9);  win_hi = 9'(count);      end
            ABOVE:     begin win_lo = 9'(count + 1);  win_hi = 9'(count + 12); end
            BELOW:     begin win_lo = 9'(count - 14); win_hi = 9'(count - 1);  end
            WIDE:      begin win_lo = 9'd0;           win_hi = 9'd256;         end
        endcase
    endtask

    // A whole entry, held for some clocks after pass, then test low again
    task automatic entry(input string name, input window_t kind, input int hold, input int gap);
        case_name = name;
        low_phase();
        set_window(kind, edge_index);
        test = 1'b1;
        clocks(ENTRY_EDGES + hold);
        low_phase();
        test = 1'b0;
        clocks(gap);
    endtask

    // test dropped after the given clocks, with every output checked on
    task automatic aborted(input string name, input int high_clocks, input int gap);
        case_name = name;
        low_phase();
        set_window(WIDE, edge_index);
        test = 1'b1;
        clocks(high_clocks);
        low_phase();
        test = 1'b0;
        clocks(gap);
    endtask

    initial begin
        rst_n  = 1'b0;
        test   = 1'b0;
        win_lo = '0;
        win_hi = '0;
        clocks(3);
        low_phase();
        rst_n = 1'b1;
        case_name = "idle";
        clocks(8);

        // two whole entries with different windows, test dropped after pass
        entry("window low edge",  LOW_EDGE,  12, 6);
        entry("window just above", ABOVE,     4, 3);

        aborted("drop in settle", SYNC_EDGES + 30, 6);
        aborted("drop in count",  SYNC_EDGES + FIRST_COUNTED + 120, 6);
        entry("window high edge", HIGH_EDGE, 8, 1);
        aborted("drop in frame",  SYNC_EDGES + FIRST_FRAME + 4, 6);
        entry("window just below", BELOW,     8, 6);

        // One-clock pulse, seen on exactly one rising edge
        case_name = "one-clock pulse";
        low_phase();
        test = 1'b1;
        low_phase();
        test = 1'b0;
        clocks(8);

        // Short pulse inside the low phase, seen on no edge
        case_name = "pulse between edges";
        @(negedge clk);
        #(PERIOD / 8);
        test = 1'b1;
        #(PERIOD / 4);
        test = 1'b0;
        clocks(8);

        // test low for one clock during the count; the next entry starts fresh
        case_name = "test low for one clock";
        low_phase();
        set_window(LOW_EDGE, edge_index + 151);
        test = 1'b1;
        clocks(150);
        low_phase();
        test = 1'b0;
        low_phase();
        test = 1'b1;
        clocks(ENTRY_EDGES + 4);
        low_phase();
        test = 1'b0;
        clocks(6);

        // reset during the count with test held high; the next entry starts fresh
        case_name = "reset in count";
        low_phase();
        set_window(HIGH_EDGE, edge_index + 203);
        test = 1'b1;
        clocks(200);
        low_phase();
        rst_n = 1'b0;
        clocks(3);
        low_phase();
        rst_n = 1'b1;
        clocks(ENTRY_EDGES + 4);
        low_phase();
        test = 1'b0;
        clocks(8);

        // Both window edges and both sides of them must have been reached,
        // otherwise the run checked less than it claims.
        if (frames < 6 || frames_pass < 3 || frames_fail < 2 ||
            at_low < 2 || at_high < 2 || under_low < 1 || over_high < 1) begin
            failures++;
            $display("FAIL coverage: %0d frames, %0d pass, %0d fail, %0d at win_lo, %0d at win_hi, %0d under, %0d over",
                     frames, frames_pass, frames_fail, at_low, at_high, under_low, over_high);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
