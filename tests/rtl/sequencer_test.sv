// ---------------------------------------------------------------------------
// sequencer_test.sv -- self-checking testbench of the strip sequencer
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_test;

    // ------------------------------------------------------------ constants
    localparam real PERIOD       = 100.0;
    localparam real RAMP_TIME    = 800.0;    // ramp span of one SAR step
    localparam real VTH_START    = 32.0;     // VTH after the step, SAR steps
    localparam real CMP_DELAY    = 2.0;      // comparator decision delay
    localparam int  LAST_CLOCK   = 53;
    localparam int  MAX_STRIPS   = 64;
    localparam int  MAX_MESSAGES = 40;

    // control vector, in the order of the co-simulation table
    localparam int CONTROLS = 31;
    localparam int CLAMP = 30, AUTO_ZERO = 29, SELECT0 = 28, SELECT1 = 27, TOP_RESET = 26,
                   AVERAGE = 25, OFFSET4 = 23, OFFSET3 = 21, BITS_LEFT = 16, BITS_RIGHT = 11, PIXEL_RESET = 9,
                   ROW_SELECT = 7, MUX_LEFT = 6, MUX_RIGHT = 5, PRECHARGE = 4, STEP = 3,
                   RAMP_ENABLE = 2, RAMP_RESET = 1, CMP_CLOCK = 0;

    // ------------------------------------------------------------ device under test
    // rst_n starts unknown, so its first fall is a real event
    logic       clk = 1'b0, rst_n, start = 1'b0, cmp = 1'b0;
    wire        clamp, auto_zero, select_row0, select_row1, top_reset, average;
    wire  [1:0] offset4_row, offset3_row;
    wire  [4:0] bits_left, bits_right;
    wire  [1:0] pixel_reset, row_select;
    wire        mux_left, mux_right, vth_precharge, vth_step;
    wire        ramp_enable, ramp_reset, cmp_clock;
    wire  [7:0] code;
    wire        valid, quadrant;

    mbaquad_sequencer dut (
        .clk (clk), .rst_n (rst_n), .start (start), .cmp (cmp),
        .clamp (clamp), .auto_zero (auto_zero), .select_row0 (select_row0),
        .select_row1 (select_row1), .top_reset (top_reset), .average (average),
        .offset4_row (offset4_row), .offset3_row (offset3_row),
        .bits_left (bits_left), .bits_right (bits_right), .pixel_reset (pixel_reset),
        .row_select (row_select), .mux_left (mux_left), .mux_right (mux_right),
        .vth_precharge (vth_precharge), .vth_step (vth_step), .ramp_enable (ramp_enable),
        .ramp_reset (ramp_reset), .cmp_clock (cmp_clock),
        .code (code), .valid (valid), .quadrant (quadrant)
    );

    wire [CONTROLS-1:0] controls = {clamp, auto_zero, select_row0, select_row1, top_reset,
                                    average, offset4_row, offset3_row, bits_left, bits_right, pixel_reset, row_select,
                                    mux_left, mux_right, vth_precharge, vth_step,
                                    ramp_enable, ramp_reset, cmp_clock};
    wire [CONTROLS+9:0] all_outputs = {controls, code, valid, quadrant};

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ results
    integer passed = 0, failed = 0, unknown_outputs = 0, messages = 0;

    task automatic record(input bit ok, input string name);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic complain(input string text);
        if (messages < MAX_MESSAGES) $display("  %0t ns: %s", $time, text);
        messages++;
    endtask

    // ------------------------------------------------------------ stimulus
    // Eight pixel values a strip (row 0 then row 1, columns 0 to 3), in codes
    // of the quadrant mean, so the ideal code is the floor of the mean.
    real    stimulus [0:MAX_STRIPS-1][0:7];
    integer strips_defined = 0;

    task automatic add_strip(input real p0, p1, p2, p3, p4, p5, p6, p7);
        stimulus[strips_defined][0] = p0; stimulus[strips_defined][1] = p1;
        stimulus[strips_defined][2] = p2; stimulus[strips_defined][3] = p3;
        stimulus[strips_defined][4] = p4; stimulus[strips_defined][5] = p5;
        stimulus[strips_defined][6] = p6; stimulus[strips_defined][7] = p7;
        strips_defined++;
    endtask

    task automatic add_uniform(input real left, input real right);
        add_strip(left, left, right, right, left, left, right, right);
    endtask

    function automatic real quadrant_mean(input integer strip, input integer side);
        return (stimulus[strip][2*side] + stimulus[strip][2*side+1] +
                stimulus[strip][4+2*side] + stimulus[strip][5+2*side]) / 4.0;
    endfunction

    function automatic integer ideal_code(input real mean);
        if (mean < 0.0)    return 0;
        if (mean >= 255.0) return 255;
        return $rtoi(mean);
    endfunction

    // ------------------------------------------------------------ strip tracker
    // The bench's own view of the strip clock: a strip begins at the rising
    // edge that samples start high and strips follow back to back.
    integer strip_clock = -1;       // -1 idle
    integer strip_index = -1;       // stimulus of the running strip
    integer next_strip  = 0;
    bit     checking    = 1'b1;
    bit     strip_ok    = 1'b1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) strip_clock = -1;
        else if (strip_clock == -1 || strip_clock == LAST_CLOCK) begin
            if (strip_clock == LAST_CLOCK && checking && strip_index >= 0)
                record(strip_ok, $sformatf("control timing of strip %0d", strip_index));
            if (start) begin
                strip_clock = 0;
                strip_index = next_strip < strips_defined ? next_strip : strips_defined - 1;
                next_strip++;
                strip_ok = 1'b1;
            end else
                strip_clock = -1;
        end else
            strip_clock++;

    // ------------------------------------------------------------ expected controls
    function automatic logic [4:0] expected_word(input real level, input integer conversion_clock);
        logic [4:0] word;
        integer     decided, bit_index;
        word = 5'b00000;
        if (conversion_clock > 12) return 5'b00000;
        for (decided = 0; decided < 5; decided++) begin
            bit_index = 4 - decided;
            if (conversion_clock < decided) return word;
            word[bit_index] = 1'b1;
            if (conversion_clock > decided && level + word > VTH_START)
                word[bit_index] = 1'b0;
        end
        return word;
    endfunction

    // clock k of a strip (-1 idle), half 0 after the rising edge, 1 after the falling
    function automatic logic [CONTROLS-1:0] expected_controls(input integer k, input bit half,
                                                              input integer strip);
        logic [CONTROLS-1:0] want;
        integer row, row_clock, side, conversion_clock;
        want = '0;

        if (k < 0) begin
            want[CLAMP]                     = 1'b1;
            want[PIXEL_RESET +: 2]          = 2'b11;
            want[OFFSET4 +: 2]              = 2'b11;
            want[OFFSET3 +: 2]              = 2'b11;
            want[PRECHARGE]                 = 1'b1;
            want[RAMP_RESET]                = 1'b1;
            return want;
        end

        // rows: clamp, signal, transfer
        if (k < 24) begin
            row       = k / 12;
            row_clock = k % 12;
            want[CLAMP]     = row_clock == 0 || row_clock == 6;
            want[AUTO_ZERO] = row_clock <= 4 || (row_clock == 5 && half == 0);
            want[SELECT0 - row]           = (row_clock >= 6 && row_clock <= 10) ||
                                            (row_clock == 11 && half == 0);
            want[PIXEL_RESET + row]       = row_clock == 6;
            want[ROW_SELECT + row]        = row_clock != 0 && row_clock != 6;
            want[TOP_RESET]               = k == 0;
        end

        // row offset lines: high from clock 0, B3's falls at row clock 8,
        // B4's at row clock 11, both low to the end of the strip
        for (int r = 0; r < 2; r++) begin
            want[OFFSET3 + r] = k < 12 * r + 8;
            want[OFFSET4 + r] = k < 12 * r + 11;
        end

        // average, threshold, mux
        want[AVERAGE]   = k >= 24;
        want[PRECHARGE] = k <= 24 || k == 39 || k == 53;
        want[STEP]      = (k >= 25 && k <= 38) || (k >= 40 && k <= 52);
        want[MUX_LEFT]  = k >= 25 && k <= 38;
        want[MUX_RIGHT] = k >= 40 && k <= 52;

        // conversions
        if (k >= 26) begin
            side             = k >= 40;
            conversion_clock = k - (side ? 40 : 26);
            want[RAMP_ENABLE] = (conversion_clock == 4 && half == 1) ||
                                (conversion_clock >= 5 && conversion_clock <= 12);
            want[CMP_CLOCK]   = conversion_clock <= 12 && half == 1;
            if (side) want[BITS_RIGHT +: 5] = expected_word(quadrant_mean(strip, 1) / 8.0,
                                                            conversion_clock);
            else      want[BITS_LEFT +: 5]  = expected_word(quadrant_mean(strip, 0) / 8.0,
                                                            conversion_clock);
        end
        want[RAMP_RESET] = !want[RAMP_ENABLE];
        return want;
    endfunction

    function automatic string control_name(input integer index);
        if (index >= BITS_LEFT  && index < BITS_LEFT + 5)  return $sformatf("bits_left[%0d]", index - BITS_LEFT);
        if (index >= BITS_RIGHT && index < BITS_RIGHT + 5) return $sformatf("bits_right[%0d]", index - BITS_RIGHT);
        case (index)
            CLAMP:           return "clamp";
            AUTO_ZERO:       return "auto_zero";
            SELECT0:         return "select_row0";
            SELECT1:         return "select_row1";
            TOP_RESET:       return "top_reset";
            AVERAGE:         return "average";
            OFFSET4:         return "offset4_row[0]";
            OFFSET4 + 1:     return "offset4_row[1]";
            OFFSET3:         return "offset3_row[0]";
            OFFSET3 + 1:     return "offset3_row[1]";
            PIXEL_RESET:     return "pixel_reset[0]";
            PIXEL_RESET + 1: return "pixel_reset[1]";
            ROW_SELECT:      return "row_select[0]";
            ROW_SELECT + 1:  return "row_select[1]";
            MUX_LEFT:        return "mux_left";
            MUX_RIGHT:       return "mux_right";
            PRECHARGE:       return "vth_precharge";
            STEP:            return "vth_step";
            RAMP_ENABLE:     return "ramp_enable";
            RAMP_RESET:      return "ramp_reset";
            CMP_CLOCK:       return "cmp_clock";
            default:         return "?";
        endcase
    endfunction

    // ------------------------------------------------------------ clock-by-clock check
    // Every half clock, a quarter period after its edge.
    task automatic check_half(input bit half);
        logic [CONTROLS-1:0] want;
        bit     want_valid;
        integer i;

        if (^all_outputs === 1'bx) begin
            unknown_outputs++;
            complain($sformatf("unknown output %b", all_outputs));
        end
        if (!checking) return;

        want = expected_controls(strip_clock, half, strip_index);
        if (controls !== want) begin
            strip_ok = 1'b0;
            for (i = 0; i < CONTROLS; i++)
                if (controls[i] !== want[i])
                    complain($sformatf("strip %0d clock %0d half %0d: %s = %b, expected %b",
                                       strip_index, strip_clock, half, control_name(i),
                                       controls[i], want[i]));
        end

        want_valid = strip_clock == 39 || strip_clock == 53;
        if (valid !== want_valid || (want_valid && quadrant !== (strip_clock == 53))) begin
            strip_ok = 1'b0;
            complain($sformatf("strip %0d clock %0d: valid %b quadrant %b", strip_index,
                               strip_clock, valid, quadrant));
        end
    endtask

    always @(posedge clk) begin #(PERIOD / 4) check_half(1'b0); end
    always @(negedge clk) begin #(PERIOD / 4) check_half(1'b1); end

    // outputs move only at clock edges and at reset
    realtime last_event = 0.0;
    bit      edge_clean = 1'b1;
    always @(clk or negedge rst_n) last_event = $realtime;
    always @(all_outputs)
        if (checking && $realtime != last_event && $realtime > 0.0) begin
            edge_clean = 1'b0;
            complain("output moved between clock edges");
        end

    // ------------------------------------------------------------ codes
    integer codes_seen = 0;
    always @(negedge clk)
        if (checking && valid === 1'b1 && strip_index >= 0) begin
            integer side, want;
            real    mean;
            side = quadrant;
            mean = quadrant_mean(strip_index, side);
            want = ideal_code(mean);
            codes_seen++;
            record(code === want[7:0],
                   $sformatf("strip %0d %s mean %0.2f: code %0d, expected %0d", strip_index,
                             side ? "right" : "left", mean, code, want));
        end

    // ------------------------------------------------------------ bench monitors
    // Independent of the DUT's assertions: one top reset a strip before any
    // transfer, never an auto-zero with a group select, and a row's offset
    // lines high at the top reset and falling only inside its transfer (select
    // closed, clamp open, B3's line no later than B4's).
    integer overlap_events = 0, top_reset_errors = 0, offset_errors = 0;
    logic [1:0] offset4_seen = 2'b11, offset3_seen = 2'b11;

    always @(offset4_row or offset3_row) begin : offset_monitor
        logic [1:0] fell;
        fell         = (offset4_seen & ~offset4_row) | (offset3_seen & ~offset3_row);
        offset4_seen = offset4_row;
        offset3_seen = offset3_row;
        #0.01;
        for (int r = 0; r < 2; r++)
            if (rst_n && fell[r] &&
                !((r == 0 ? select_row0 : select_row1) === 1'b1 && clamp === 1'b0 &&
                  offset3_row[r] === 1'b0))
                offset_errors++;
    end

    always @(negedge clk)
        if (rst_n && top_reset === 1'b1 && {offset4_row, offset3_row} !== 4'b1111)
            offset_errors++;
    integer strip_top_resets = 0;
    bit     strip_transfer = 1'b0;

    always @(auto_zero or select_row0 or select_row1)
        if (rst_n && auto_zero === 1'b1 && (select_row0 === 1'b1 || select_row1 === 1'b1))
            overlap_events++;

    always @(negedge clk)
        if (rst_n && strip_clock >= 0) begin
            if (strip_clock == 0) begin
                strip_top_resets = 0;
                strip_transfer   = 1'b0;
            end
            if (top_reset === 1'b1) begin
                if (strip_transfer || strip_top_resets != 0) top_reset_errors++;
                strip_top_resets++;
            end
            if (select_row0 === 1'b1 || select_row1 === 1'b1) strip_transfer = 1'b1;
            if (strip_clock == LAST_CLOCK && strip_top_resets != 1) top_reset_errors++;
        end

    // ------------------------------------------------------------ analog stand-in
    // Group tops in SAR steps: cleared by the top reset, charged by a transfer
    // whose select window held the pixel reset, joined by the average.
    real group [0:7];               // 4 side + 2 row + column of the pair
    bit  reset_seen [0:1];
    real ramp_start = 0.0;

    task automatic clear_groups;
        integer g;
        for (g = 0; g < 8; g++) group[g] = 0.0;
    endtask

    initial #0.01 clear_groups;

    always @(negedge clk) if (top_reset === 1'b1) clear_groups;

    task automatic transfer(input integer row);
        integer g;
        if (reset_seen[row] && strip_index >= 0)
            for (g = 0; g < 8; g++)
                if ((g / 2) % 2 == row)
                    group[g] += stimulus[strip_index][4*row + 2*(g / 4) + g % 2] / 8.0;
        reset_seen[row] = 1'b0;
    endtask

    always @(negedge select_row0) transfer(0);
    always @(negedge select_row1) transfer(1);
    always @(posedge select_row0) reset_seen[0] = 1'b0;
    always @(posedge select_row1) reset_seen[1] = 1'b0;
    always @(negedge clk) begin
        if (select_row0 === 1'b1 && pixel_reset[0] === 1'b1) reset_seen[0] = 1'b1;
        if (select_row1 === 1'b1 && pixel_reset[1] === 1'b1) reset_seen[1] = 1'b1;
    end

    // the diode tie pulls a selected group's top: every code reads high
    always @(auto_zero or select_row0 or select_row1)
        if (auto_zero === 1'b1 && (select_row0 === 1'b1 || select_row1 === 1'b1))
            for (integer g = 0; g < 8; g++) group[g] += 40.0;

    always @(posedge ramp_enable) ramp_start = $realtime;

    function automatic real top_level(input integer side);
        real level;
        if (average !== 1'b1) return -50.0;
        level = (group[4*side] + group[4*side+1] + group[4*side+2] + group[4*side+3]) / 4.0;
        return level + (side ? bits_right : bits_left);
    endfunction

    function automatic real comparator_plus;
        if (mux_left === 1'b1 && mux_right === 1'b1) return 1000.0;
        if (mux_left === 1'b1)  return top_level(0);
        if (mux_right === 1'b1) return top_level(1);
        return 0.0;
    endfunction

    function automatic real comparator_minus;
        real drop;
        if (vth_precharge === 1'b1 || vth_step !== 1'b1) return 0.0;
        drop = 0.0;
        if (ramp_enable === 1'b1 && ramp_reset !== 1'b1) drop = ($realtime - ramp_start) / RAMP_TIME;
        return VTH_START - drop;
    endfunction

    // strobed comparator with a held output
    always @(posedge cmp_clock) begin
        bit decision;
        decision = comparator_plus() > comparator_minus();
        #(CMP_DELAY) cmp = decision;
    end

    // ------------------------------------------------------------ sequence
    // returns at the falling edge of strip clock k
    task automatic wait_strip_clock(input integer k);
        do @(negedge clk); while (strip_clock != k);
    endtask

    task automatic check_idle_now(input string name);
        logic [CONTROLS-1:0] want;
        want = expected_controls(-1, 1'b0, 0);
        record(^all_outputs !== 1'bx && controls === want && valid === 1'b0, name);
        if (^all_outputs === 1'bx) unknown_outputs++;
    endtask

    integer assertions_before;

    initial begin
        // dark, mid, ends of the range
        add_uniform(0.5, 0.5);
        add_uniform(128.5, 137.5);
        add_uniform(255.5, 300.0);
        add_uniform(-20.0, 2.5);
        add_uniform(254.5, 1.5);
        // every single-slope count, both sides
        for (int count = 0; count < 8; count++)
            add_uniform(80.0 + count + 0.5, 160.0 + (7 - count) + 0.5);
        // every SAR bit alone
        for (int b = 0; b < 5; b++)
            add_uniform(8.0 * (31 - (1 << b)) + 3.5, 8.0 * (1 << b) + 4.5);
        // unequal pixels, rows unlike: the second row's clamp must keep the first row
        add_strip(10.5, 30.5, 20.0, 200.0, 50.5, 70.5, 100.0, 41.0);
        add_strip(220.0, 4.0, 0.0, 12.0, 3.0, 30.0, 250.0, 120.0);
        // after start falls, the mid-strip reset and the assertion checks
        add_uniform(64.5, 191.5);
        add_uniform(33.5, 222.5);
        add_uniform(17.5, 99.5);
        add_uniform(17.5, 99.5);
        add_uniform(17.5, 99.5);
        add_uniform(17.5, 99.5);
        add_uniform(17.5, 99.5);

        // reset before any clock edge
        #0.1 rst_n = 1'b0;
        #1;
        check_idle_now("idle and known outputs under reset before any clock");

        // start ignored while in reset
        start = 1'b1;
        repeat (3) @(posedge clk);
        #10 check_idle_now("start ignored under reset");
        start = 1'b0;

        // release, stay idle
        @(negedge clk) #10 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #10 check_idle_now("idle after reset release without start");

        // strips back to back
        @(negedge clk) #10 start = 1'b1;
        while (next_strip < 20) @(posedge clk);
        wait_strip_clock(30);
        #10 start = 1'b0;
        repeat (30) @(posedge clk);
        #10 check_idle_now("idle after the last strip once start falls");

        // reset in mid-strip, with the second row's select closed
        @(negedge clk) #10 start = 1'b1;
        wait_strip_clock(20);
        #10 rst_n = 1'b0;
        #1 check_idle_now("reset in mid-strip forces idle at once");
        repeat (2) @(posedge clk);
        @(negedge clk) #10 rst_n = 1'b1;
        while (next_strip < 23) @(posedge clk);
        wait_strip_clock(LAST_CLOCK);
        @(posedge clk);

        record(overlap_events == 0, "bench monitor: auto_zero never with a group select");
        record(top_reset_errors == 0, "bench monitor: one top reset a strip before any transfer");
        record(offset_errors == 0, "bench monitor: offset lines fall only inside their row's transfer");
        record(dut.assertion_failures == 0, "no sequencer assertion fired in normal operation");
        record(edge_clean, "outputs move only at clock edges and reset");
        record(codes_seen == 2 * 22, $sformatf("codes presented: %0d of %0d", codes_seen, 2 * 22));

        // planted violations: each assertion and monitor must fire
        checking = 1'b0;
        $display("planted violations follow; the sequencer errors they raise are expected");

        assertions_before = dut.assertion_failures;
        wait_strip_clock(12);
        force dut.top_reset = 1'b1;
        @(posedge clk) #5 release dut.top_reset;
        wait_strip_clock(LAST_CLOCK);
        #1 record(dut.assertion_failures > assertions_before && top_reset_errors > 0,
               "planted second top reset is caught by assertion and monitor");

        assertions_before = dut.assertion_failures;
        top_reset_errors  = 0;
        @(posedge clk) #5 force dut.top_reset = 1'b0;
        wait_strip_clock(LAST_CLOCK);
        #1 release dut.top_reset;
        record(dut.assertion_failures > assertions_before && top_reset_errors > 0,
               "planted missing top reset is caught by assertion and monitor");

        assertions_before = dut.assertion_failures;
        wait_strip_clock(2);
        force dut.select_row0 = 1'b1;
        #10 release dut.select_row0;
        record(dut.assertion_failures > assertions_before && overlap_events > 0,
               "planted select during auto-zero is caught by assertion and monitor");

        assertions_before = dut.assertion_failures;
        wait_strip_clock(14);
        force dut.offset4_row = 2'b01;
        #10 release dut.offset4_row;
        record(dut.assertion_failures > assertions_before && offset_errors > 0,
               "planted early B4 offset step is caught by assertion and monitor");

        assertions_before = dut.assertion_failures;
        offset_errors     = 0;
        wait_strip_clock(LAST_CLOCK);
        @(posedge clk) #5 force dut.offset3_row = 2'b10;
        @(negedge clk) #5 release dut.offset3_row;
        record(dut.assertion_failures > assertions_before && offset_errors > 0,
               "planted low offset line in the top-reset clock is caught by assertion and monitor");

        record(unknown_outputs == 0, "no unknown output after reset");

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // a hung sequence is a failure
    initial begin
        #(PERIOD * 54 * 40);
        $display("FAIL time-out");
        $display("failures = %0d", failed + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
