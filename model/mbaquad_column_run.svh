// ---------------------------------------------------------------------------
// mbaquad_column_run.svh -- sequencer and column model of the run tops
// ---------------------------------------------------------------------------
// Included first inside a run top, which sets signal, supply and
// last_strip.

    // ------------------------------------------------------------ timing
    localparam real PERIOD     = 100.0;
    localparam real RESET_END  = 125.0;
    localparam int  LAST_CLOCK = 53;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ analog inputs
    real signal [2][4];
    real supply         = 1.8;
    real reference_high = 1.2;
    real reference_low  = 0.4;
    int  strips_done    = -1;
    int  last_strip     = 0;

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

    // ------------------------------------------------------------ strips
    // start is high up to the last strip, so the sequencer stops after it
    always @(posedge top_reset) begin
        strips_done++;
        if (strips_done == last_strip) start = 1'b0;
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
            if (quadrant && strips_done == last_strip) #(PERIOD) $finish;
        end
