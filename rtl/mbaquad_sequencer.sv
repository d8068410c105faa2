// ---------------------------------------------------------------------------
// mbaquad_sequencer.sv -- strip sequencer, SAR and single-slope code
// ---------------------------------------------------------------------------
// Posedge registers drive most controls. Edges that fall on a falling clock
// edge come from a negedge register combined with a posedge one, so each
// control changes on exactly one edge and never glitches. No control passes
// through clk, so the flow times every output as a register output.

`timescale 1ns/1ps

module mbaquad_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,

    output logic       clamp,
    output logic       auto_zero,
    output logic       select_row0,
    output logic       select_row1,
    output logic       top_reset,
    output logic       average,
    output logic [1:0] offset4_row,
    output logic [1:0] offset3_row,
    output logic [4:0] bits_left,
    output logic [4:0] bits_right,
    output logic [1:0] pixel_reset,
    output logic [1:0] row_select,
    output logic       mux_left,
    output logic       mux_right,
    output logic       vth_precharge,
    output logic       vth_step,
    output logic       ramp_enable,
    output logic       ramp_reset,
    output logic       cmp_clock,

    output logic [7:0] code,
    output logic       valid,
    output logic       quadrant
);

    // ------------------------------------------------------------ strip plan
    localparam int LAST_CLOCK    = 53;
    localparam int ROW_CLOCKS    = 12;
    localparam int AVERAGE_CLOCK = 24;
    localparam int STEP_CLOCK    = 25;
    localparam int LEFT_FIRST    = 26;
    localparam int RIGHT_FIRST   = 40;

    // row clock j = strip clock - 12 r
    localparam int ROW_RELEASE   = 5;    // auto-zero opens at its fall
    localparam int ROW_TRANSFER  = 6;    // select closes, pixel reset
    // Row offset steps, each at the rise of its row clock. The kick (row
    // clock 7) brings its charge in at the CTA's subthreshold current, so
    // a step any earlier takes the group top below -0.1 V in the dark.
    localparam int ROW_OFFSET3   = 8;    // B3 offset steps at its rise
    localparam int ROW_OFFSET4   = 11;   // B4 offset steps at its rise
    localparam int ROW_HOLD      = 11;   // select opens at its fall

    // conversion clock c
    localparam int RAMP_FIRST    = 4;    // ramp starts at its fall
    localparam int SLOPE_LAST    = 12;   // last strobe, count 0
    localparam int CODE_CLOCK    = 13;

    // ------------------------------------------------------------ strip counter
    logic       running;
    logic [5:0] strip_clock;
    logic       running_next;
    logic [5:0] clock_next;

    always_comb begin
        if (running && strip_clock != LAST_CLOCK) begin
            running_next = 1'b1;
            clock_next   = strip_clock + 6'd1;
        end else begin
            running_next = start;
            clock_next   = 6'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running     <= 1'b0;
            strip_clock <= 6'd0;
        end else begin
            running     <= running_next;
            strip_clock <= clock_next;
        end

    // ------------------------------------------------------------ clock decode
    // {in_row, row, row_clock[3:0], in_conversion, side, conversion_clock[3:0]}
    function automatic logic [11:0] locate(input logic active, input logic [5:0] clock);
        logic       in_row, row, in_conversion, side;
        logic [3:0] row_clock, conversion_clock;
        in_row           = active && clock < 2 * ROW_CLOCKS;
        row              = clock >= ROW_CLOCKS;
        row_clock        = row ? 4'(clock - ROW_CLOCKS) : 4'(clock);
        in_conversion    = active && clock >= LEFT_FIRST && clock <= LAST_CLOCK;
        side             = clock >= RIGHT_FIRST;
        conversion_clock = side ? 4'(clock - RIGHT_FIRST) : 4'(clock - LEFT_FIRST);
        return {in_row, row, row_clock, in_conversion, side, conversion_clock};
    endfunction

    // current clock, read by the negedge registers
    logic       now_in_row, now_row, now_in_conversion, now_side;
    logic [3:0] now_row_clock, now_conversion_clock;
    assign {now_in_row, now_row, now_row_clock,
            now_in_conversion, now_side, now_conversion_clock} = locate(running, strip_clock);

    // clock about to start, read by the posedge registers
    logic       next_in_row, next_row, next_in_conversion, next_side;
    logic [3:0] next_row_clock, next_conversion_clock;
    assign {next_in_row, next_row, next_row_clock,
            next_in_conversion, next_side, next_conversion_clock} = locate(running_next, clock_next);

    // ------------------------------------------------------------ posedge controls
    logic       zero_first;      // auto-zero, rising half
    logic [1:0] select_first;    // group select, rising half
    logic       ramp_first;      // ramp enable, falling half
    logic       strobe_enable;   // comparator strobed this clock

    logic       clamp_next, zero_next, top_reset_next, average_next;
    logic [1:0] select_next, pixel_reset_next, row_select_next;
    logic [1:0] offset4_next, offset3_next;
    logic       mux_left_next, mux_right_next, precharge_next, step_next;
    logic       ramp_next, strobe_next;

    always_comb begin
        // idle: columns clamped, photodiodes in reset, VTH at VSS, row
        // offset lines held at VREFH
        clamp_next       = 1'b1;
        zero_next        = 1'b0;
        top_reset_next   = 1'b0;
        average_next     = 1'b0;
        select_next      = 2'b00;
        pixel_reset_next = 2'b11;
        row_select_next  = 2'b00;
        offset4_next     = 2'b11;
        offset3_next     = 2'b11;
        mux_left_next    = 1'b0;
        mux_right_next   = 1'b0;
        precharge_next   = 1'b1;
        step_next        = 1'b0;
        ramp_next        = 1'b0;
        strobe_next      = 1'b0;

        if (running_next) begin
            // rows
            clamp_next     = next_in_row && (next_row_clock == 0 || next_row_clock == ROW_TRANSFER);
            zero_next      = next_in_row && next_row_clock <= ROW_RELEASE;
            top_reset_next = clock_next == 0;
            for (int r = 0; r < 2; r++) begin
                select_next[r]      = next_in_row && next_row == r && next_row_clock >= ROW_TRANSFER;
                pixel_reset_next[r] = next_in_row && next_row == r && next_row_clock == ROW_TRANSFER;
                row_select_next[r]  = next_in_row && next_row == r && next_row_clock != 0 &&
                                      next_row_clock != ROW_TRANSFER;
                // high from clock 0 until the row's offset step, then low to the end
                offset3_next[r]     = clock_next < ROW_CLOCKS * r + ROW_OFFSET3;
                offset4_next[r]     = clock_next < ROW_CLOCKS * r + ROW_OFFSET4;
            end

            // average, threshold and mux; VTH stays at VSS between conversions
            average_next   = clock_next >= AVERAGE_CLOCK;
            mux_left_next  = clock_next >= STEP_CLOCK && clock_next < LEFT_FIRST + CODE_CLOCK;
            mux_right_next = clock_next >= RIGHT_FIRST && clock_next < RIGHT_FIRST + CODE_CLOCK;
            step_next      = mux_left_next || mux_right_next;
            precharge_next = clock_next <= AVERAGE_CLOCK ||
                             (next_in_conversion && next_conversion_clock == CODE_CLOCK);

            // conversion
            ramp_next      = next_in_conversion && next_conversion_clock >= RAMP_FIRST &&
                             next_conversion_clock <= SLOPE_LAST;
            strobe_next    = next_in_conversion && next_conversion_clock <= SLOPE_LAST;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clamp         <= 1'b1;
            zero_first    <= 1'b0;
            top_reset     <= 1'b0;
            average       <= 1'b0;
            select_first  <= 2'b00;
            pixel_reset   <= 2'b11;
            row_select    <= 2'b00;
            offset4_row   <= 2'b11;
            offset3_row   <= 2'b11;
            mux_left      <= 1'b0;
            mux_right     <= 1'b0;
            vth_precharge <= 1'b1;
            vth_step      <= 1'b0;
            ramp_first    <= 1'b0;
            strobe_enable <= 1'b0;
        end else begin
            clamp         <= clamp_next;
            zero_first    <= zero_next;
            top_reset     <= top_reset_next;
            average       <= average_next;
            select_first  <= select_next;
            pixel_reset   <= pixel_reset_next;
            row_select    <= row_select_next;
            offset4_row   <= offset4_next;
            offset3_row   <= offset3_next;
            mux_left      <= mux_left_next;
            mux_right     <= mux_right_next;
            vth_precharge <= precharge_next;
            vth_step      <= step_next;
            ramp_first    <= ramp_next;
            strobe_enable <= strobe_next;
        end

    // ------------------------------------------------------------ negedge controls
    logic zero_release;          // low half after the auto-zero fall
    logic select_release;        // low half after the select fall
    logic ramp_second;           // ramp enable, from the ramp fall
    logic strobe_fall;           // toggles at strobed falling edges
    logic strobe_rise;           // follows strobe_fall at rising edges

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            zero_release   <= 1'b0;
            select_release <= 1'b0;
            ramp_second    <= 1'b0;
            strobe_fall    <= 1'b0;
        end else begin
            zero_release   <= now_in_row && now_row_clock == ROW_RELEASE;
            select_release <= now_in_row && now_row_clock == ROW_HOLD;
            ramp_second    <= now_in_conversion && now_conversion_clock >= RAMP_FIRST &&
                              now_conversion_clock <= SLOPE_LAST;
            if (strobe_enable)
                strobe_fall <= ~strobe_fall;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) strobe_rise <= 1'b0;
        else        strobe_rise <= strobe_fall;

    // one input of each gate changes per clock edge, so none can glitch
    assign auto_zero   = zero_first      & ~zero_release;
    assign select_row0 = select_first[0] & ~select_release;
    assign select_row1 = select_first[1] & ~select_release;
    assign ramp_enable = ramp_first      &  ramp_second;
    assign ramp_reset  = ~ramp_enable;
    assign cmp_clock   = strobe_fall     ^  strobe_rise;

    // ------------------------------------------------------------ SAR and counter
    // cmp is read at the rising edge after each strobe, while the comparator's
    // output latch holds the decision of the falling edge before.
    logic [4:0] word_next;
    logic [2:0] count;
    logic       flipped;

    always_comb begin
        word_next = next_side ? bits_right : bits_left;
        case (next_conversion_clock)
            4'd0:                word_next = 5'b10000;
            4'd1, 4'd2, 4'd3, 4'd4: begin
                if (cmp)
                    word_next[5 - next_conversion_clock] = 1'b0;
                word_next[4 - next_conversion_clock] = 1'b1;
            end
            4'd5:                if (cmp) word_next[0] = 1'b0;
            CODE_CLOCK:          word_next = 5'b00000;
            default:             ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bits_left  <= 5'b00000;
            bits_right <= 5'b00000;
            count      <= 3'd0;
            flipped    <= 1'b0;
            code       <= 8'd0;
            valid      <= 1'b0;
            quadrant   <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (next_in_conversion) begin
                if (next_side) bits_right <= word_next;
                else           bits_left  <= word_next;

                // single slope: counts 7..0 from the strobes at c = 5..12
                if (next_conversion_clock == 0) begin
                    count   <= 3'd0;
                    flipped <= 1'b0;
                end else if (next_conversion_clock > RAMP_FIRST + 1 && !flipped && cmp) begin
                    count   <= 3'(CODE_CLOCK - next_conversion_clock);
                    flipped <= 1'b1;
                end

                if (next_conversion_clock == CODE_CLOCK) begin
                    code     <= {~(next_side ? bits_right : bits_left),
                                 flipped ? count : 3'd0};
                    valid    <= 1'b1;
                    quadrant <= next_side;
                end
            end else begin
                bits_left  <= 5'b00000;
                bits_right <= 5'b00000;
            end
        end

    // ------------------------------------------------------------ assertions
    // synopsys translate_off
`ifndef SYNTHESIS
    int assertion_failures = 0;

    // auto-zero and a group select never together
    always @(auto_zero or select_row0 or select_row1)
        if (rst_n === 1'b1)
            assert (!(auto_zero && (select_row0 || select_row1)))
            else begin
                assertion_failures++;
                $error("auto_zero and a group select high together at %0t", $time);
            end

    // a row's offset lines fall only with its group select closed and the
    // clamp open, B3's line no later than B4's; checked just after the edge
    logic [1:0] offset4_last = 2'b11, offset3_last = 2'b11;

    always @(offset4_row or offset3_row) begin : offset_check
        logic [1:0] fell;
        fell         = (offset4_last & ~offset4_row) | (offset3_last & ~offset3_row);
        offset4_last = offset4_row;
        offset3_last = offset3_row;
        #0.001;
        for (int r = 0; r < 2; r++)
            if (rst_n === 1'b1 && fell[r])
                assert ((r == 0 ? select_row0 : select_row1) && !clamp && !offset3_row[r])
                else begin
                    assertion_failures++;
                    $error("row %0d offset line fell outside its transfer at %0t", r, $time);
                end
    end

    // one top reset a strip, ahead of any transfer; sampled mid-clock
    int   top_resets   = 0;
    logic transfer_seen = 1'b0;

    always @(negedge clk)
        if (rst_n === 1'b1) begin
            if (running && strip_clock == 0) begin
                top_resets    = 0;
                transfer_seen = 1'b0;
            end
            if (top_reset === 1'b1) begin
                assert ({offset4_row, offset3_row} == 4'b1111)
                else begin
                    assertion_failures++;
                    $error("offset lines not all high at the top reset at %0t", $time);
                end
                assert (running && top_resets == 0 && !transfer_seen)
                else begin
                    assertion_failures++;
                    $error("top_reset repeated, idle or after a transfer at %0t", $time);
                end
                top_resets++;
            end
            if (select_row0 === 1'b1 || select_row1 === 1'b1)
                transfer_seen = 1'b1;
            if (running && strip_clock == LAST_CLOCK)
                assert (top_resets == 1)
                else begin
                    assertion_failures++;
                    $error("strip ended with %0d top resets at %0t", top_resets, $time);
                end
        end
`endif
    // synopsys translate_on

endmodule
