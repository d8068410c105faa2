// ---------------------------------------------------------------------------
// column_bench.sv -- sequencer around the column model, self-checking
// ---------------------------------------------------------------------------
// The model's comparator closes the loop. Its own expected codes are the
// reference, and the bench rebuilds each code from the comparator decisions
// it saw, so a slip in the SAR or the counter shows against both.

`timescale 1ns/1ps

module column_bench;

    // ------------------------------------------------------------ constants
    localparam real PERIOD         = 100.0;
    localparam int  LAST_CLOCK     = 53;
    localparam int  LEFT_FIRST     = 26;
    localparam int  RIGHT_FIRST    = 40;
    localparam int  SLOPE_LAST     = 12;     // conversion clock of the last strobe
    localparam int  CODE_CLOCK     = 13;
    localparam int  MAX_STRIPS     = 40;
    localparam int  MAX_MESSAGES   = 60;

    localparam real SUPPLY         = 1.8;
    localparam real REFERENCE_HIGH = 1.2;
    localparam real REFERENCE_LOW  = 0.4;
    localparam real OVER_RANGE     = 0.46;   // column difference, volts

    // control vector without the SAR bits
    localparam int CONTROLS = 21;
    localparam int CLAMP = 20, AUTO_ZERO = 19, SELECT0 = 18, SELECT1 = 17, TOP_RESET = 16,
                   AVERAGE = 15, OFFSET4 = 13, OFFSET3 = 11, PIXEL_RESET = 9, ROW_SELECT = 7,
                   MUX_LEFT = 6, MUX_RIGHT = 5, PRECHARGE = 4, STEP = 3, RAMP_ENABLE = 2,
                   RAMP_RESET = 1, CMP_CLOCK = 0;

    // ------------------------------------------------------------ sequencer
    logic       clk = 1'b0, rst_n, start = 1'b0;
    wire        cmp;
    wire        clamp, auto_zero, select_row0, select_row1, top_reset, average;
    wire  [1:0] offset4_row, offset3_row;
    wire  [4:0] bits_left, bits_right;
    wire  [1:0] pixel_reset, row_select;
    wire        mux_left, mux_right, vth_precharge, vth_step;
    wire        ramp_enable, ramp_reset, cmp_clock;
    wire  [7:0] code;
    wire        valid, quadrant;

    mbaquad_sequencer sequencer (.*);

    // ------------------------------------------------------------ column model
    real        signal_00 = 0.0, signal_01 = 0.0, signal_02 = 0.0, signal_03 = 0.0;
    real        signal_10 = 0.0, signal_11 = 0.0, signal_12 = 0.0, signal_13 = 0.0;
    real        supply = SUPPLY, reference_high = REFERENCE_HIGH, reference_low = REFERENCE_LOW;
    wire  [7:0] expected_left, expected_right;

    mbaquad_column_model column (.*);

    wire [CONTROLS-1:0] controls = {clamp, auto_zero, select_row0, select_row1, top_reset,
                                    average, offset4_row, offset3_row, pixel_reset, row_select,
                                    mux_left, mux_right, vth_precharge, vth_step,
                                    ramp_enable, ramp_reset, cmp_clock};

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ results
    integer failures = 0, checks = 0, messages = 0;

    task automatic complain(input string text);
        if (messages < MAX_MESSAGES) $display("  %t: %s", $realtime, text);
        else if (messages == MAX_MESSAGES) $display("  further messages suppressed");
        messages++;
    endtask

    task automatic record(input bit ok, input string text);
        checks++;
        if (!ok) begin
            failures++;
            complain({"FAIL ", text});
        end
    endtask

    // ------------------------------------------------------------ strips
    // Column differences in volts, row 0 then row 1, columns 0 to 3. A strip
    // with a reset clock has rst_n pulled low in that clock and gives no code.
    string  strip_name   [0:MAX_STRIPS-1];
    real    strip_signal [0:MAX_STRIPS-1][0:7];
    integer strip_reset  [0:MAX_STRIPS-1];
    integer strip_codes  [0:MAX_STRIPS-1];
    integer strips = 0;

    task automatic add_strip(input string name, input real p00, p01, p02, p03,
                             input real p10, p11, p12, p13, input integer reset_clock);
        strip_name[strips]      = name;
        strip_signal[strips][0] = p00; strip_signal[strips][1] = p01;
        strip_signal[strips][2] = p02; strip_signal[strips][3] = p03;
        strip_signal[strips][4] = p10; strip_signal[strips][5] = p11;
        strip_signal[strips][6] = p12; strip_signal[strips][7] = p13;
        strip_reset[strips]     = reset_clock;
        strip_codes[strips]     = 0;
        strips++;
    endtask

    task automatic add_uniform(input string name, input real left, input real right,
                               input integer reset_clock);
        add_strip(name, left, left, right, right, left, left, right, right, reset_clock);
    endtask

    task automatic add_main(input string name, input integer reset_clock);
        add_strip(name, 0.02, 0.20, 0.28, 0.36, 0.08, 0.14, 0.22, 0.34, reset_clock);
    endtask

    function automatic bit over_range(input integer strip);
        return strip_name[strip] == "over-range";
    endfunction

    task automatic apply_strip(input integer strip);
        signal_00 = strip_signal[strip][0]; signal_01 = strip_signal[strip][1];
        signal_02 = strip_signal[strip][2]; signal_03 = strip_signal[strip][3];
        signal_10 = strip_signal[strip][4]; signal_11 = strip_signal[strip][5];
        signal_12 = strip_signal[strip][6]; signal_13 = strip_signal[strip][7];
    endtask

    // ------------------------------------------------------------ strip tracker
    // The bench's own strip clock: a strip begins at the rising edge that
    // samples start high, and strips follow back to back. The comparator is
    // read at the same rising edges as in the sequencer.
    integer strip_clock = -1;       // -1 idle
    integer strip_index = -1;
    integer next_strip  = 0;
    integer top_resets  = 0;        // top reset pulses since the last strip end
    logic   decision [0:1][0:SLOPE_LAST];

    function automatic integer first_clock(input integer side);
        return side ? RIGHT_FIRST : LEFT_FIRST;
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            strip_clock = -1;
            top_resets  = 0;
        end else begin
            if (strip_clock >= LEFT_FIRST) begin : read_decision
                integer side, conversion_clock;
                side             = strip_clock >= RIGHT_FIRST;
                conversion_clock = strip_clock - first_clock(side);
                if (conversion_clock <= SLOPE_LAST) begin
                    decision[side][conversion_clock] = cmp;
                    if (cmp !== 1'b0 && cmp !== 1'b1)
                        record(1'b0, $sformatf("strip %0d %s: comparator unknown at conversion clock %0d",
                                               strip_index, side ? "right" : "left", conversion_clock));
                end
            end

            if (strip_clock == LAST_CLOCK) begin
                record(top_resets == 1, $sformatf("strip %0d (%s): %0d top resets", strip_index,
                                                  strip_name[strip_index], top_resets));
                top_resets = 0;
            end

            if (strip_clock == -1 || strip_clock == LAST_CLOCK) begin
                if (start) begin
                    strip_clock = 0;
                    strip_index = next_strip < strips ? next_strip : strips - 1;
                    next_strip++;
                    apply_strip(strip_index);
                    for (int side = 0; side < 2; side++)
                        for (int c = 0; c <= SLOPE_LAST; c++)
                            decision[side][c] = 1'bx;
                end else
                    strip_clock = -1;
            end else
                strip_clock++;
        end

    always @(posedge top_reset) top_resets++;

    // ------------------------------------------------------------ expected phases
    // clock k of a strip (-1 idle), half 0 after the rising edge, 1 after the falling
    function automatic logic [CONTROLS-1:0] expected_controls(input integer k, input bit half);
        logic [CONTROLS-1:0] want;
        integer row, row_clock, side, conversion_clock;
        want = '0;

        // idle
        if (k < 0) begin
            want[CLAMP]            = 1'b1;
            want[PIXEL_RESET +: 2] = 2'b11;
            want[OFFSET4 +: 2]     = 2'b11;
            want[OFFSET3 +: 2]     = 2'b11;
            want[PRECHARGE]        = 1'b1;
            want[RAMP_RESET]       = 1'b1;
            return want;
        end

        // rows
        if (k < 24) begin
            row       = k / 12;
            row_clock = k % 12;
            want[TOP_RESET]         = k == 0;
            want[CLAMP]             = row_clock == 0 || row_clock == 6;
            want[AUTO_ZERO]         = row_clock <= 4 || (row_clock == 5 && !half);
            want[SELECT0 - row]     = (row_clock >= 6 && row_clock <= 10) ||
                                      (row_clock == 11 && !half);
            want[PIXEL_RESET + row] = row_clock == 6;
            want[ROW_SELECT + row]  = row_clock != 0 && row_clock != 6;
        end

        // row offset lines: B3 steps at row clock 8, B4 at row clock 11
        for (int r = 0; r < 2; r++) begin
            want[OFFSET3 + r] = k < 12 * r + 8;
            want[OFFSET4 + r] = k < 12 * r + 11;
        end

        // average, threshold, selector
        want[AVERAGE]   = k >= 24;
        want[PRECHARGE] = k <= 24 || k == LEFT_FIRST + CODE_CLOCK || k == RIGHT_FIRST + CODE_CLOCK;
        want[MUX_LEFT]  = k >= 25 && k < LEFT_FIRST + CODE_CLOCK;
        want[MUX_RIGHT] = k >= RIGHT_FIRST && k < RIGHT_FIRST + CODE_CLOCK;
        want[STEP]      = want[MUX_LEFT] || want[MUX_RIGHT];

        // conversions: ramp from the fall of conversion clock 4, strobes on falls 0 to 12
        if (k >= LEFT_FIRST) begin
            side             = k >= RIGHT_FIRST;
            conversion_clock = k - first_clock(side);
            want[RAMP_ENABLE] = (conversion_clock == 4 && half) ||
                                (conversion_clock >= 5 && conversion_clock <= SLOPE_LAST);
            want[CMP_CLOCK]   = conversion_clock <= SLOPE_LAST && half;
        end
        want[RAMP_RESET] = !want[RAMP_ENABLE];
        return want;
    endfunction

    // SAR word of a side in conversion clock c, from the decisions so far;
    // a decision of 1 (top above VTH) drops its bit
    function automatic logic [4:0] expected_word(input integer side, input integer c);
        logic [4:0] word;
        word = 5'b00000;
        if (c > SLOPE_LAST) return word;
        for (int i = 0; i < 5 && i < c; i++)
            word[4 - i] = !decision[side][i];
        if (c < 5) word[4 - c] = 1'b1;
        return word;
    endfunction

    // code from the decisions: the five SAR decisions, then the count of the
    // first single-slope strobe that flips, 7 at the first down to 0
    function automatic logic [7:0] decoded_code(input integer side);
        logic [7:0] result;
        for (int i = 0; i < 5; i++)
            result[7 - i] = decision[side][i];
        result[2:0] = 3'd0;
        for (int j = 7; j >= 0; j--)
            if (decision[side][5 + j] === 1'b1)
                result[2:0] = 3'(7 - j);
        return result;
    endfunction

    function automatic string control_name(input integer index);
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

    // ------------------------------------------------------------ phase check
    // Every half clock, a quarter period after its edge; one check a half
    // clock, listing each control that differs.
    task automatic check_half(input bit half);
        logic [CONTROLS-1:0] want;
        logic [4:0]          want_left, want_right;
        bit                  want_valid, ok;
        integer              side, conversion_clock;

        want       = expected_controls(strip_clock, half);
        want_left  = 5'b00000;
        want_right = 5'b00000;
        if (strip_clock >= LEFT_FIRST) begin
            side             = strip_clock >= RIGHT_FIRST;
            conversion_clock = strip_clock - first_clock(side);
            if (side) want_right = expected_word(1, conversion_clock);
            else      want_left  = expected_word(0, conversion_clock);
        end
        want_valid = strip_clock == LEFT_FIRST + CODE_CLOCK || strip_clock == RIGHT_FIRST + CODE_CLOCK;

        ok = controls === want && bits_left === want_left && bits_right === want_right &&
             valid === want_valid &&
             (!want_valid || quadrant === (strip_clock == RIGHT_FIRST + CODE_CLOCK));
        record(ok, $sformatf("phases of strip %0d clock %0d half %0d", strip_index, strip_clock, half));
        if (!ok) begin
            for (int i = CONTROLS - 1; i >= 0; i--)
                if (controls[i] !== want[i])
                    complain($sformatf("  %s reads %b, expected %b", control_name(i), controls[i], want[i]));
            if (bits_left !== want_left)
                complain($sformatf("  bits_left reads %b, expected %b", bits_left, want_left));
            if (bits_right !== want_right)
                complain($sformatf("  bits_right reads %b, expected %b", bits_right, want_right));
            if (valid !== want_valid)
                complain($sformatf("  valid reads %b, expected %b", valid, want_valid));
        end
    endtask

    bit checking = 1'b0;

    always @(posedge clk) if (checking) begin #(PERIOD / 4) check_half(1'b0); end
    always @(negedge clk) if (checking) begin #(PERIOD / 4) check_half(1'b1); end

    // ------------------------------------------------------------ phase monitors
    // Auto-zero with a group select would tie the group tops to the CTA's
    // gate, at any instant, not only at the samples above.
    always @(auto_zero or select_row0 or select_row1)
        if (checking && rst_n === 1'b1 && auto_zero !== 1'b0 &&
            (select_row0 !== 1'b0 || select_row1 !== 1'b0))
            record(1'b0, $sformatf("auto_zero %b with group selects %b%b",
                                   auto_zero, select_row1, select_row0));

    // ------------------------------------------------------------ codes
    bit   [7:0] counts_seen = 8'h00;
    integer     codes_seen  = 0;

    always @(negedge clk)
        if (checking && valid === 1'b1 && strip_index >= 0) begin : check_code
            integer     side;
            logic [7:0] decoded, expected;
            string      where;
            side     = quadrant === 1'b1;
            decoded  = decoded_code(side);
            expected = side ? expected_right : expected_left;
            where    = $sformatf("strip %0d (%s) %s", strip_index, strip_name[strip_index],
                                 side ? "right" : "left");
            codes_seen++;
            strip_codes[strip_index]++;

            record(code === decoded, $sformatf("%s: code %0d, decisions give %0d", where, code, decoded));
            record(code === expected, $sformatf("%s: code %0d, model expects %0d", where, code, expected));
            if (over_range(strip_index))
                record(code === 8'd255, $sformatf("%s: code %0d above full scale", where, code));
            if (code === decoded)
                counts_seen[code[2:0]] = 1'b1;
            $display("code strip %0d %-10s %-5s %3d  model %3d", strip_index, strip_name[strip_index],
                     side ? "right" : "left", code, expected);
        end

    // ------------------------------------------------------------ resets
    // rst_n falls a tenth of a clock after the falling edge of the strip's
    // reset clock, with start held high, and rises two clocks later. The
    // code and quadrant hold their last value, except under reset.
    task automatic check_idle_now(input bit in_reset, input string text);
        record(controls === expected_controls(-1, 1'b0) && bits_left === 5'b00000 &&
               bits_right === 5'b00000 && valid === 1'b0 &&
               (!in_reset || (code === 8'd0 && quadrant === 1'b0)),
               text);
    endtask

    always @(negedge clk)
        if (checking && strip_index >= 0 && strip_clock >= 0 && strip_clock == strip_reset[strip_index]) begin
            #(PERIOD / 10) rst_n = 1'b0;
            #1 check_idle_now(1'b1, $sformatf("idle at once after reset in strip %0d clock %0d",
                                        strip_index, strip_reset[strip_index]));
            repeat (2) @(negedge clk);
            #(PERIOD / 10) rst_n = 1'b1;
        end

    // ------------------------------------------------------------ sequence
    task automatic wait_strip_clock(input integer k);
        do @(negedge clk); while (strip_clock != k);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // dark, fit levels, main pattern, above full scale
        add_uniform("dark", 0.0, 0.0, -1);
        add_uniform("uniform", 0.06, 0.06, -1);
        add_uniform("uniform", 0.34, 0.34, -1);
        add_uniform("uniform", 0.12, 0.26, -1);
        add_main("main", -1);
        add_uniform("over-range", OVER_RANGE, OVER_RANGE, -1);
        add_main("main", -1);

        // resets in mid-strip: second row's transfer, left single slope
        add_main("main", 20);
        add_main("main", -1);
        add_uniform("uniform", 0.20, 0.30, 33);
        add_uniform("dark", 0.0, 0.0, -1);

        // single-slope sweep: about one code a strip, both sides
        for (int step = 0; step < 16; step++)
            add_uniform("sweep", 0.15 + 0.00125 * step, 0.25 + 0.001 * step, -1);
        add_uniform("over-range", OVER_RANGE, OVER_RANGE, -1);

        // reset, release, then strips back to back
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk) #(PERIOD / 10) rst_n = 1'b1;
        checking = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk) #(PERIOD / 10) start = 1'b1;
        while (next_strip < strips) @(posedge clk);
        wait_strip_clock(30);
        #(PERIOD / 10) start = 1'b0;
        wait_strip_clock(-1);
        repeat (3) @(posedge clk);
        #(PERIOD / 4) check_idle_now(1'b0, "idle after the last strip once start falls");
        checking = 1'b0;

        // summary checks
        for (int strip = 0; strip < strips; strip++)
            record(strip_codes[strip] == (strip_reset[strip] >= 0 ? 0 : 2),
                   $sformatf("strip %0d (%s) gave %0d codes", strip, strip_name[strip], strip_codes[strip]));
        for (int count = 0; count < 8; count++)
            record(counts_seen[count], $sformatf("single-slope count %0d never decoded", count));
        record(sequencer.assertion_failures == 0,
               $sformatf("%0d sequencer assertions fired", sequencer.assertion_failures));

        $display("column bench: %0d strips, %0d codes, %0d checks", strips, codes_seen, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung sequence cannot pass
    initial begin
        #(PERIOD * (LAST_CLOCK + 1) * (MAX_STRIPS + 4));
        $fatal(1, "column bench: time-out after %0d failures", failures);
    end

endmodule
