// ---------------------------------------------------------------------------
// reset_bench.sv -- unknown sequencer outputs after reset
// ---------------------------------------------------------------------------
// Every register starts unknown. After the first fall of rst_n, each output
// bit is checked for x or z at every change and at every half clock, through
// resets in each phase of a strip and on both clock edges.

`timescale 1ns/1ps

module reset_bench;

    // ------------------------------------------------------------ constants
    localparam real PERIOD         = 100.0;
    localparam int  LAST_CLOCK     = 53;
    localparam int  OUTPUTS        = 41;
    localparam int  RESETS         = 9;
    localparam int  MAX_MESSAGES   = 40;

    localparam real SUPPLY         = 1.8;
    localparam real REFERENCE_HIGH = 1.2;
    localparam real REFERENCE_LOW  = 0.4;

    // ------------------------------------------------------------ sequencer
    // rst_n and start start unknown, as at power-up
    logic       clk = 1'b0, rst_n, start;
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
    // main pattern on every strip
    real        signal_00 = 0.02, signal_01 = 0.20, signal_02 = 0.28, signal_03 = 0.36;
    real        signal_10 = 0.08, signal_11 = 0.14, signal_12 = 0.22, signal_13 = 0.34;
    real        supply = SUPPLY, reference_high = REFERENCE_HIGH, reference_low = REFERENCE_LOW;
    wire  [7:0] expected_left, expected_right;

    mbaquad_column_model column (.*);

    // every sequencer output, most significant first
    wire [OUTPUTS-1:0] outputs = {clamp, auto_zero, select_row0, select_row1, top_reset, average,
                                  offset4_row, offset3_row, bits_left, bits_right, pixel_reset,
                                  row_select, mux_left, mux_right, vth_precharge, vth_step,
                                  ramp_enable, ramp_reset, cmp_clock, code, valid, quadrant};

    function automatic string output_name(input integer index);
        if (index >= 2  && index <= 9)  return $sformatf("code[%0d]", index - 2);
        if (index >= 17 && index <= 18) return $sformatf("row_select[%0d]", index - 17);
        if (index >= 19 && index <= 20) return $sformatf("pixel_reset[%0d]", index - 19);
        if (index >= 21 && index <= 25) return $sformatf("bits_right[%0d]", index - 21);
        if (index >= 26 && index <= 30) return $sformatf("bits_left[%0d]", index - 26);
        if (index >= 31 && index <= 32) return $sformatf("offset3_row[%0d]", index - 31);
        if (index >= 33 && index <= 34) return $sformatf("offset4_row[%0d]", index - 33);
        case (index)
            0:       return "quadrant";
            1:       return "valid";
            10:      return "cmp_clock";
            11:      return "ramp_reset";
            12:      return "ramp_enable";
            13:      return "vth_step";
            14:      return "vth_precharge";
            15:      return "mux_right";
            16:      return "mux_left";
            35:      return "average";
            36:      return "top_reset";
            37:      return "select_row1";
            38:      return "select_row0";
            39:      return "auto_zero";
            40:      return "clamp";
            default: return "?";
        endcase
    endfunction

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ unknown check
    logic [OUTPUTS-1:0] unknown_seen = '0;     // bits once unknown after reset
    bit                 armed        = 1'b0;   // from the first fall of rst_n
    integer             checks = 0, unknown_samples = 0, messages = 0;

    task automatic check_known(input string when);
        logic [OUTPUTS-1:0] unknown;
        if (!armed) return;
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            unknown[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        if (unknown != '0) begin
            unknown_samples++;
            for (int i = OUTPUTS - 1; i >= 0; i--)
                if (unknown[i] && messages < MAX_MESSAGES) begin
                    $display("  %t: %s reads %b %s", $realtime, output_name(i), outputs[i], when);
                    messages++;
                end
            unknown_seen |= unknown;
        end
    endtask

    always @(outputs)     check_known("at a change");
    always @(posedge clk) begin #1 check_known("after a rising edge"); end
    always @(negedge clk) begin #1 check_known("after a falling edge"); end
    always @(posedge clk) begin #(PERIOD / 4) check_known("in the high half"); end
    always @(negedge clk) begin #(PERIOD / 4) check_known("in the low half"); end

    always @(negedge rst_n) begin
        armed = 1'b1;
        #0.001 check_known("just after rst_n fell");
    end

    // ------------------------------------------------------------ resets
    // Strip clock of each reset, and the fall and rise of rst_n in ns after
    // the rising edge; 0 and 50 fall on the clock edges themselves.
    integer reset_clock [0:RESETS-1] = '{ 3,  9, 20, 24, 28, 33, 39, 53,  0};
    real    reset_fall  [0:RESETS-1] = '{25, 75,  0, 50, 60, 10, 30, 80, 50};
    real    reset_rise  [0:RESETS-1] = '{10, 50,  0, 75, 90, 30, 60, 20,  0};
    integer resets_done = 0, strips_started = 0;

    always @(posedge top_reset) if (armed) strips_started++;

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // power-up: rst_n and start unknown for the first clocks
        #(2.8 * PERIOD) rst_n = 1'b0;
        @(posedge clk) start = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD / 10) rst_n = 1'b1;

        for (int i = 0; i < RESETS; i++) begin
            @(posedge top_reset);
            repeat (reset_clock[i]) @(posedge clk);
            #(reset_fall[i]) rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #(reset_rise[i]) rst_n = 1'b1;
            resets_done++;
        end

        // one whole strip after the last reset, then idle
        @(posedge top_reset);
        repeat (LAST_CLOCK - 20) @(posedge clk);
        start = 1'b0;
        repeat (LAST_CLOCK) @(posedge clk);

        if (resets_done != RESETS || strips_started != RESETS + 1 || checks == 0)
            $fatal(1, "reset bench: sequence incomplete (%0d resets, %0d strips, %0d checks)",
                   resets_done, strips_started, checks);
        $display("reset bench: %0d resets, %0d checks, %0d samples with an unknown output",
                 resets_done, checks, unknown_samples);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

    // a hung sequence cannot pass
    initial begin
        #(PERIOD * (LAST_CLOCK + 1) * (RESETS + 6));
        $fatal(1, "reset bench: time-out");
    end

endmodule
