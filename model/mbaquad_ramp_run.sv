// ---------------------------------------------------------------------------
// mbaquad_ramp_run.sv -- column model over an input ramp, strips in Icarus
// ---------------------------------------------------------------------------
// Plusargs: +parameters=FILE for the model, +ramp_start=VOLTS,
// +ramp_step=VOLTS and +strips=N (all required), +supply=VOLTS (default
// 1.8). Strip 0 converts ramp_start on both quadrants and warms the model
// up; strip s of 1 to N gives its left quadrant level 2 (s - 1) and its
// right quadrant level 2 (s - 1) + 1 of the ramp, all four pixels of a
// quadrant alike. Each code is printed as the co-simulation wrapper prints
// it, followed by the model's own expectation:
//   quadrant_code strip=S side=left|right code=C time_ns=T
//   expected_code strip=S side=left|right code=C

`timescale 1ns/1ps

module mbaquad_ramp_run;

    // ------------------------------------------------------------ timing
    localparam real PERIOD     = 100.0;
    localparam real RESET_END  = 125.0;
    localparam int  LAST_CLOCK = 53;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ ramp
    real signal [2][4];
    real supply         = 1.8;
    real reference_high = 1.2;
    real reference_low  = 0.4;
    real ramp_start, ramp_step;
    int  strips;

    initial begin
        if (!$value$plusargs("ramp_start=%f", ramp_start))
            $fatal(1, "mbaquad_ramp_run: +ramp_start=VOLTS missing");
        if (!$value$plusargs("ramp_step=%f", ramp_step))
            $fatal(1, "mbaquad_ramp_run: +ramp_step=VOLTS missing");
        if (!$value$plusargs("strips=%d", strips))
            $fatal(1, "mbaquad_ramp_run: +strips=N missing");
        if (ramp_step <= 0.0 || strips < 1)
            $fatal(1, "mbaquad_ramp_run: ramp_step must be positive and strips at least 1");
        void'($value$plusargs("supply=%f", supply));
        set_levels(ramp_start, ramp_start);

        #(RESET_END + (strips + 3) * (LAST_CLOCK + 1) * PERIOD);
        $display("mbaquad_ramp_run: no code after %0d strips", strips + 1);
        $fatal(1, "mbaquad_ramp_run: timed out");
    end

    task automatic set_levels(input real left, input real right);
        for (int row = 0; row < 2; row++) begin
            signal[row][0] = left;
            signal[row][1] = left;
            signal[row][2] = right;
            signal[row][3] = right;
        end
    endtask

    // ------------------------------------------------------------ sequencer and model
    logic       cmp;
    logic       clamp, auto_zero, select_row0, select_row1, top_reset, average;
    logic [1:0] offset4_row, offset3_row;
    logic [4:0] bits_left, bits_right;
    logic [1:0] pixel_reset, row_select;
    logic       mux_left, mux_right, vth_precharge, vth_step;
    logic       ramp_enable, ramp_reset, cmp_clock;
    logic [7:0] code;
    logic       valid, quadrant;
    logic [7:0] expected_left, expected_right;

    mbaquad_sequencer sequencer (.*);

    mbaquad_column_model column (
        .*,
        .signal_00 (signal[0][0]),
        .signal_01 (signal[0][1]),
        .signal_02 (signal[0][2]),
        .signal_03 (signal[0][3]),
        .signal_10 (signal[1][0]),
        .signal_11 (signal[1][1]),
        .signal_12 (signal[1][2]),
        .signal_13 (signal[1][3])
    );

    // ------------------------------------------------------------ stimulus
    // The levels change at the top reset, before either row samples its
    // columns; start falls in the last strip, so the sequencer stops after it.
    int strips_done = -1;

    always @(posedge top_reset) begin
        strips_done++;
        if (strips_done > 0)
            set_levels(ramp_start + (2 * (strips_done - 1)) * ramp_step,
                       ramp_start + (2 * (strips_done - 1) + 1) * ramp_step);
        if (strips_done == strips) start = 1'b0;
    end

    initial begin
        #(RESET_END) rst_n = 1'b1;
        start = 1'b1;
    end

    // ------------------------------------------------------------ codes
    realtime valid_since = 0.0;
    always @(posedge valid) valid_since = $realtime;

    always @(negedge clk)
        if (valid === 1'b1) begin
            string side;
            side = quadrant ? "right" : "left";
            $display("quadrant_code strip=%0d side=%s code=%0d time_ns=%.1f",
                     strips_done, side, code, valid_since);
            $display("expected_code strip=%0d side=%s code=%0d",
                     strips_done, side, quadrant ? expected_right : expected_left);
            if (quadrant && strips_done == strips) #(PERIOD) $finish;
        end

endmodule
