// ---------------------------------------------------------------------------
// mbaquad_cosim.sv -- sequencer wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
// ngspice's d_cosim maps each vector bit to one bridge node, first node listed
// on the A-device line to the most significant bit. The table gives the bit
// and the node position on that line for each signal.
//
//   inputs  bit  node  signal          outputs bit  node  signal
//            3    0    clk                     31    0    clamp
//            2    1    rst_n                   30    1    auto_zero
//            1    2    start                   29    2    select_row0
//            0    3    cmp                     28    3    select_row1
//                                              27    4    top_reset
//                                              26    5    average
//                                           25:24  6-7    offset4_row[1:0]
//                                           23:22  8-9    offset3_row[1:0]
//                                           21:17 10-14   bits_left[4:0]
//                                           16:12 15-19   bits_right[4:0]
//                                           11:10 20-21   pixel_reset[1:0]
//                                             9:8 22-23   row_select[1:0]
//                                               7   24    mux_left
//                                               6   25    mux_right
//                                               5   26    vth_precharge
//                                               4   27    vth_step
//                                               3   28    ramp_enable
//                                               2   29    ramp_reset
//                                               1   30    cmp_clock
//                                               0   31    valid
//
// The Icarus shim of ngspice 45 carries at most 32 bits a port, and this one
// is full: a wider port hangs the run at the first change above bit 31. The
// code therefore leaves only through the log line below, and valid marks it
// on the SPICE side.
//
// Each code is printed once, in the clock it is valid, as
//   quadrant_code strip=S side=left|right code=C time_ns=T
// with strips counted from 0 at each top reset and T the time valid rose.

`timescale 1ns/1ps

module mbaquad_cosim (
    input  wire [3:0]  inputs,
    output wire [31:0] outputs
);

    // ------------------------------------------------------------ inputs
    // An adc_bridge reports a level between its thresholds as unknown. Such a
    // bit keeps its last level here, so an edge in transit never reaches the
    // registers as a second edge through x.
    logic clk, rst_n, start, cmp;

    task automatic sample_inputs;
        if (inputs[2] === 1'b0 || inputs[2] === 1'b1) rst_n = inputs[2];
        if (inputs[3] === 1'b0 || inputs[3] === 1'b1) clk   = inputs[3];
        if (inputs[1] === 1'b0 || inputs[1] === 1'b1) start = inputs[1];
        if (inputs[0] === 1'b0 || inputs[0] === 1'b1) cmp   = inputs[0];
    endtask

    always @(inputs) sample_inputs;

    // The shim writes its first input values before any process waits, so
    // they raise no event. One picosecond later every process waits: the
    // inputs are read again, a level still unknown is taken as low, and
    // rst_n falling from x resets every register.
    initial #0.001 begin
        sample_inputs;
        if (rst_n === 1'bx) rst_n = 1'b0;
        if (clk   === 1'bx) clk   = 1'b0;
        if (start === 1'bx) start = 1'b0;
        if (cmp   === 1'bx) cmp   = 1'b0;
    end

    // ------------------------------------------------------------ sequencer
    logic       clamp, auto_zero, select_row0, select_row1, top_reset, average;
    logic [1:0] offset4_row, offset3_row;
    logic [4:0] bits_left, bits_right;
    logic [1:0] pixel_reset, row_select;
    logic       mux_left, mux_right, vth_precharge, vth_step;
    logic       ramp_enable, ramp_reset, cmp_clock;
    logic [7:0] code;
    logic       valid, quadrant;

    mbaquad_sequencer sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .cmp           (cmp),
        .clamp         (clamp),
        .auto_zero     (auto_zero),
        .select_row0   (select_row0),
        .select_row1   (select_row1),
        .top_reset     (top_reset),
        .average       (average),
        .offset4_row   (offset4_row),
        .offset3_row   (offset3_row),
        .bits_left     (bits_left),
        .bits_right    (bits_right),
        .pixel_reset   (pixel_reset),
        .row_select    (row_select),
        .mux_left      (mux_left),
        .mux_right     (mux_right),
        .vth_precharge (vth_precharge),
        .vth_step      (vth_step),
        .ramp_enable   (ramp_enable),
        .ramp_reset    (ramp_reset),
        .cmp_clock     (cmp_clock),
        .code          (code),
        .valid         (valid),
        .quadrant      (quadrant)
    );

    // ------------------------------------------------------------ outputs
    assign outputs = {clamp, auto_zero, select_row0, select_row1, top_reset, average,
                      offset4_row, offset3_row, bits_left, bits_right, pixel_reset, row_select,
                      mux_left, mux_right, vth_precharge, vth_step,
                      ramp_enable, ramp_reset, cmp_clock, valid};

    // ------------------------------------------------------------ code log
    integer  strip       = -1;
    realtime valid_since = 0.0;

    always @(posedge top_reset) strip = strip + 1;
    always @(posedge valid)     valid_since = $realtime;

    always @(negedge clk)
        if (valid === 1'b1) begin
            if (quadrant)
                $display("quadrant_code strip=%0d side=right code=%0d time_ns=%.1f",
                         strip, code, valid_since);
            else
                $display("quadrant_code strip=%0d side=left code=%0d time_ns=%.1f",
                         strip, code, valid_since);
            $fflush;
        end

endmodule
