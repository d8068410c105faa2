// ---------------------------------------------------------------------------
// mbaquad_column.sv -- timed real-number model of the analog column
// ---------------------------------------------------------------------------
// Volts and nanoseconds throughout. Every parameter comes from the file named
// by +parameters=FILE, written by tools/model_bench.py from block runs at one
// corner. Group k of a core is 2 x row + side, side 0 for the core's first
// column (CTA A) and 1 for its second (CTA B).
//
// The array top is kept as the level it would have with every bottom line at
// VREFL; the bit and offset lines add their measured charge to it, and the
// top's capacitance, which rises slightly with its level, turns the sum back
// into a level. The weights are those seen with the selector closed, which
// is when the comparator reads them. The first strip after power-up has its
// own CTA offset: its row 0 auto-zero starts from the power-up gate.

`timescale 1ns/1ps

module mbaquad_column_model (
    input  logic       clamp,
    input  logic       auto_zero,
    input  logic       select_row0,
    input  logic       select_row1,
    input  logic       top_reset,
    input  logic       average,
    input  logic [1:0] offset4_row,
    input  logic [1:0] offset3_row,
    input  logic [4:0] bits_left,
    input  logic [4:0] bits_right,
    input  logic [1:0] pixel_reset,
    input  logic [1:0] row_select,
    input  logic       mux_left,
    input  logic       mux_right,
    input  logic       vth_precharge,
    input  logic       vth_step,
    input  logic       ramp_enable,
    input  logic       ramp_reset,
    input  logic       cmp_clock,

    input  real        signal_00,
    input  real        signal_01,
    input  real        signal_02,
    input  real        signal_03,
    input  real        signal_10,
    input  real        signal_11,
    input  real        signal_12,
    input  real        signal_13,
    input  real        supply,
    input  real        reference_high,
    input  real        reference_low,

    output logic       cmp,
    output logic [7:0] expected_left,
    output logic [7:0] expected_right
);

    // ------------------------------------------------------------ constants
    localparam real COMPARATOR_DELAY = 2.0;     // decision after the strobe
    localparam real SHORTEST_SETTLE  = 1.0;     // creep law floor after a release
    localparam int  AVERAGE_CLOCK    = 24;      // strip clocks of the sequencer
    localparam int  LEFT_SELECT      = 25;
    localparam int  RIGHT_SELECT     = 40;
    localparam int  SLOPE_STROBES    = 8;
    localparam int  MAX_ENTRIES      = 128;

    // ------------------------------------------------------------ parameter file
    string entry_name [MAX_ENTRIES];
    real   entry_value [MAX_ENTRIES];
    bit    entry_used [MAX_ENTRIES];
    int    entries = 0;
    string parameter_file;

    task automatic read_parameters;
        int    handle, fields, number;
        string line, name, rest;
        real   value;
        if (!$value$plusargs("parameters=%s", parameter_file))
            $fatal(1, "mbaquad_column_model: no +parameters=FILE given");
        handle = $fopen(parameter_file, "r");
        if (handle == 0)
            $fatal(1, "mbaquad_column_model: cannot open %s", parameter_file);
        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            fields = $sscanf(line, "%s = %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "mbaquad_column_model: %s line %0d is not 'name = value'",
                       parameter_file, number);
            if (entries == MAX_ENTRIES)
                $fatal(1, "mbaquad_column_model: %s has over %0d entries", parameter_file, MAX_ENTRIES);
            for (int k = 0; k < entries; k++)
                if (entry_name[k] == name)
                    $fatal(1, "mbaquad_column_model: %s repeats %s", parameter_file, name);
            entry_name[entries]  = name;
            entry_value[entries] = value;
            entry_used[entries]  = 1'b0;
            entries++;
        end
        $fclose(handle);
    endtask

    function automatic real value_of(input string name);
        for (int k = 0; k < entries; k++)
            if (entry_name[k] == name) begin
                entry_used[k] = 1'b1;
                return entry_value[k];
            end
        $fatal(1, "mbaquad_column_model: %s lacks %s", parameter_file, name);
        return 0.0;
    endfunction

    // ------------------------------------------------------------ parameters
    real clock_ns;
    real fit_supply, fit_reference_high, fit_reference_low;
    // column line: level at reset and the follower's creep after a release
    real column_reset, creep, creep_reference_ns;
    // CTA transfer of each group, and its offset in the first strip after
    // power-up, whose row 0 auto-zero starts from the power-up gate
    real pedestal [4], gain [4], bend [4], tail [4], first_offset [4];
    // joined array top and selector; bit weights as charge, in volts on the
    // top's capacitance at 0 V, which rises by top_curvature a volt
    real average_gain, average_offset, top_droop, mux_share, mux_offset;
    real bit_weight [5], top_curvature;
    // threshold: start level and drop at each slope strobe, first ramp apart
    real vth_start_first, vth_start_later;
    real ramp_drop_first [SLOPE_STROBES+1], ramp_drop_later [SLOPE_STROBES+1];
    real comparator_threshold;

    initial begin
        read_parameters;
        clock_ns           = value_of("clock_ns");
        fit_supply         = value_of("supply_volts");
        fit_reference_high = value_of("reference_high_volts");
        fit_reference_low  = value_of("reference_low_volts");
        column_reset       = value_of("column_reset_volts");
        creep              = value_of("creep_volts");
        creep_reference_ns = value_of("creep_reference_ns");
        for (int k = 0; k < 4; k++) begin
            pedestal[k] = value_of($sformatf("transfer_pedestal_%0d", k));
            gain[k]     = value_of($sformatf("transfer_gain_%0d", k));
            bend[k]     = value_of($sformatf("transfer_bend_%0d", k));
            tail[k]     = value_of($sformatf("transfer_tail_%0d", k));
            first_offset[k] = value_of($sformatf("first_offset_%0d", k));
        end
        average_gain   = value_of("average_gain");
        average_offset = value_of("average_offset");
        top_droop      = value_of("top_droop_volts_per_ns");
        mux_share      = value_of("mux_share");
        mux_offset     = value_of("mux_offset");
        for (int b = 0; b < 5; b++)
            bit_weight[b] = value_of($sformatf("bit_weight_%0d", b));
        top_curvature = value_of("top_curvature");
        vth_start_first = value_of("vth_start_first");
        vth_start_later = value_of("vth_start_later");
        ramp_drop_first[0] = 0.0;
        ramp_drop_later[0] = 0.0;
        for (int k = 1; k <= SLOPE_STROBES; k++) begin
            ramp_drop_first[k] = value_of($sformatf("ramp_drop_first_%0d", k));
            ramp_drop_later[k] = value_of($sformatf("ramp_drop_later_%0d", k));
        end
        comparator_threshold = value_of("comparator_threshold");

        for (int k = 0; k < entries; k++)
            if (!entry_used[k])
                $fatal(1, "mbaquad_column_model: %s holds unknown parameter %s",
                       parameter_file, entry_name[k]);
        for (int k = 0; k < 4; k++)
            if (tail[k] <= 0.0)
                $fatal(1, "mbaquad_column_model: transfer_tail_%0d must be positive", k);
        if (clock_ns <= 0.0 || creep_reference_ns <= 0.0)
            $fatal(1, "mbaquad_column_model: clock_ns and creep_reference_ns must be positive");
    end

    // ------------------------------------------------------------ reference scaling
    // The array's charge follows the bottom-plate swing; the threshold lift
    // has 26 units swinging VREFL to VREFH and one VSS to VREFH.
    function automatic real dac_scale();
        return (reference_high - reference_low) / (fit_reference_high - fit_reference_low);
    endfunction

    function automatic real lift_scale();
        return (26.0 * (reference_high - reference_low) + reference_high) /
               (26.0 * (fit_reference_high - fit_reference_low) + fit_reference_high);
    endfunction

    bit supply_warned = 1'b0;

    task automatic check_supply;
        if (!supply_warned && (supply - fit_supply > 0.02 || fit_supply - supply > 0.02)) begin
            $warning("mbaquad_column_model: supply %.3f V, parameters fitted at %.3f V", supply, fit_supply);
            supply_warned = 1'b1;
        end
    endtask

    // ------------------------------------------------------------ pixels and column lines
    // A row's pixels show their signal until the row's reset, then the reset
    // level until the next strip begins (the light of the next strip falls
    // while no row is read). The column creeps up as n Vt ln t after each
    // clamp release, so two samples taken equally long after their releases
    // see the signal alone.
    bit      pixel_fresh [2] = '{1'b1, 1'b1};
    realtime release_time = 0.0;
    int      strips       = 0;     // top resets since power-up
    int      conversions  = 0;
    int      ramps        = 0;

    function automatic real pixel_signal(input int row, input int column);
        case ({row[0], column[1:0]})
            3'b000:  return signal_00;
            3'b001:  return signal_01;
            3'b010:  return signal_02;
            3'b011:  return signal_03;
            3'b100:  return signal_10;
            3'b101:  return signal_11;
            3'b110:  return signal_12;
            default: return signal_13;
        endcase
    endfunction

    function automatic real column_volts(input int column);
        real settle, level;
        int  row;
        if (clamp !== 1'b0) return 0.0;
        if (row_select === 2'b01)      row = 0;
        else if (row_select === 2'b10) row = 1;
        else                           return 0.0;
        settle = $realtime - release_time;
        if (settle < SHORTEST_SETTLE) settle = SHORTEST_SETTLE;
        level = column_reset + creep * $ln(settle / creep_reference_ns);
        if (!pixel_fresh[row]) level -= pixel_signal(row, column);
        return level;
    endfunction

    // ------------------------------------------------------------ CTA transfer
    // Group top after a transfer of column difference u: C_S/C_L times the
    // double-sampled difference, less the subthreshold tail, which ends the
    // transfer as a softplus of u about the bend. pedestal is the top at
    // zero difference.
    function automatic real softplus(input real x);
        if (x > 30.0) return x;
        return $ln(1.0 + $exp(x));
    endfunction

    function automatic real transfer(input int group, input real difference);
        real width, top;
        width = tail[group];
        top   = pedestal[group] + gain[group] * width *
                (softplus((difference - bend[group]) / width) - softplus(-bend[group] / width));
        if (strips == 1) top += first_offset[group];
        return top;
    endfunction

    // ------------------------------------------------------------ array state
    // group[q][k]: group top of core q (0 left, 1 right); open_top[q]: joined
    // top with the selector open; closed_top[q]: the same after the selector
    // closed and shared its charge.
    real     group [2][4];
    real     open_top [2];
    real     closed_top [2];
    bit      joined [2];
    bit      selected [2];
    bit      row_broken [2];
    realtime average_time = 0.0;
    real     first_sample [4];

    function automatic real dac_volts(input int core);
        logic [4:0] word;
        real        volts;
        word  = core == 0 ? bits_left : bits_right;
        volts = bit_weight[2] * word[2] + bit_weight[1] * word[1] + bit_weight[0] * word[0];
        // B4 and B3 have one line a row, high with the bit or the row's offset
        for (int row = 0; row < 2; row++)
            volts += 0.5 * bit_weight[4] * (word[4] | offset4_row[row]) +
                     0.5 * bit_weight[3] * (word[3] | offset3_row[row]);
        return volts * dac_scale();
    endfunction

    // the top's capacitance rises with its level, so charge and level differ
    function automatic real charge_of(input real top);
        return top + 0.5 * top_curvature * top * top;
    endfunction

    // root of charge = level + curvature level^2 / 2, in the form that
    // stays exact as the curvature goes to zero
    function automatic real level_of(input real charge);
        return 2.0 * charge / (1.0 + $sqrt(1.0 + 2.0 * top_curvature * charge));
    endfunction

    function automatic real top_volts(input int core);
        if (selected[core]) return level_of(charge_of(closed_top[core]) + dac_volts(core));
        return open_top[core] + dac_volts(core) / (1.0 - mux_share);
    endfunction

    // ------------------------------------------------------------ edge tracking
    // Edges count only between known levels, so the unknown start of the
    // logic raises no event.
    logic clamp_was = 1'bx, zero_was = 1'bx, top_reset_was = 1'bx, average_was = 1'bx;
    logic [1:0] select_was = 2'bxx, pixel_reset_was = 2'bxx;
    logic mux_left_was = 1'bx, mux_right_was = 1'bx, step_was = 1'bx;
    logic ramp_was = 1'bx, strobe_was = 1'bx;

    function automatic bit rose(input logic earlier, input logic level);
        return earlier === 1'b0 && level === 1'b1;
    endfunction

    function automatic bit fell(input logic earlier, input logic level);
        return earlier === 1'b1 && level === 1'b0;
    endfunction

    // ------------------------------------------------------------ strip and transfer
    always @(top_reset) begin
        if (rose(top_reset_was, top_reset)) begin
            for (int q = 0; q < 2; q++) begin
                for (int k = 0; k < 4; k++) group[q][k] = 0.0;
                open_top[q] = 0.0;
                joined[q]   = 1'b0;
            end
            pixel_fresh[0] = 1'b0;
            pixel_fresh[1] = 1'b0;
            strips++;
            check_supply;
        end
        top_reset_was = top_reset;
    end

    always @(pixel_reset) begin
        for (int row = 0; row < 2; row++)
            if (rose(pixel_reset_was[row], pixel_reset[row])) pixel_fresh[row] = 1'b1;
        pixel_reset_was = pixel_reset;
    end

    always @(clamp) begin
        if (fell(clamp_was, clamp)) release_time = $realtime;
        clamp_was = clamp;
    end

    // the CTA freezes its gate at V1 when the auto-zero opens
    always @(auto_zero) begin
        if (fell(zero_was, auto_zero))
            for (int column = 0; column < 4; column++) first_sample[column] = column_volts(column);
        if (auto_zero === 1'b1) begin
            if (select_row0 === 1'b1) row_broken[0] = 1'b1;
            if (select_row1 === 1'b1) row_broken[1] = 1'b1;
        end
        zero_was = auto_zero;
    end

    // A select closing in the clamp clock resets the drain and the group; a
    // select with the auto-zero still on pulls the gate low and the device
    // fills the group (design review DR-7). The transfer ends as it opens,
    // and the strip's transfer as the second row's select opens.
    always @(select_row0 or select_row1) begin
        logic [1:0] now;
        now = {select_row1, select_row0};
        for (int row = 0; row < 2; row++) begin
            if (rose(select_was[row], now[row])) begin
                row_broken[row] = auto_zero !== 1'b0;
                if (clamp === 1'b1)
                    for (int q = 0; q < 2; q++) begin
                        group[q][2*row]     = 0.0;
                        group[q][2*row + 1] = 0.0;
                    end
            end
            if (fell(select_was[row], now[row])) begin
                for (int column = 0; column < 4; column++)
                    group[column / 2][2*row + column % 2] = row_broken[row] ? reference_high :
                        transfer(2*row + column % 2, column_volts(column) - first_sample[column]);
                if (row == 1) begin
                    expected_left  = predict(0, conversions == 0, (LEFT_SELECT - AVERAGE_CLOCK) * clock_ns);
                    expected_right = predict(1, 1'b0, (RIGHT_SELECT - AVERAGE_CLOCK) * clock_ns);
                end
            end
        end
        select_was = now;
    end

    // charge sharing of the four groups and the top
    always @(average) begin
        if (rose(average_was, average)) begin
            for (int q = 0; q < 2; q++) begin
                open_top[q] = average_offset + average_gain *
                              (group[q][0] + group[q][1] + group[q][2] + group[q][3]) / 4.0;
                joined[q]   = 1'b1;
            end
            average_time = $realtime;
        end
        average_was = average;
    end

    // ------------------------------------------------------------ selector
    // The comparator input starts every selection at VSS: the top shares its
    // charge with it, after drooping since the groups were joined.
    task automatic select_core(input int core);
        real droop;
        droop = joined[core] ? top_droop * ($realtime - average_time) : 0.0;
        closed_top[core] = (1.0 - mux_share) * (open_top[core] - droop) + mux_offset;
        selected[core]   = 1'b1;
    endtask

    task automatic release_core(input int core);
        open_top[core] = top_volts(core) - dac_volts(core) / (1.0 - mux_share);
        selected[core] = 1'b0;
        joined[core]   = 1'b0;
    endtask

    always @(mux_left) begin
        if (rose(mux_left_was, mux_left))  select_core(0);
        if (fell(mux_left_was, mux_left))  release_core(0);
        mux_left_was = mux_left;
    end

    always @(mux_right) begin
        if (rose(mux_right_was, mux_right)) select_core(1);
        if (fell(mux_right_was, mux_right)) release_core(1);
        mux_right_was = mux_right;
    end

    function automatic real comparator_input();
        if (mux_left === 1'b1 && mux_right === 1'b1) return 0.5 * (top_volts(0) + top_volts(1));
        if (mux_left === 1'b1)  return top_volts(0);
        if (mux_right === 1'b1) return top_volts(1);
        return 0.0;
    endfunction

    // ------------------------------------------------------------ threshold
    // VTH is precharged to VSS, lifted by C_K with the step, and lowered by
    // the ramp through C_R. The drop is taken from the sink's block run at
    // each slope strobe, one clock apart from the ramp start, and is linear
    // between them; the first ramp after power-up starts later.
    bit      first_conversion = 1'b1;
    bit      first_ramp       = 1'b1;
    realtime ramp_start       = 0.0;

    always @(vth_step) begin
        if (rose(step_was, vth_step)) begin
            first_conversion = conversions == 0;
            conversions++;
        end
        step_was = vth_step;
    end

    always @(ramp_enable) begin
        if (rose(ramp_was, ramp_enable)) begin
            ramp_start = $realtime;
            first_ramp = ramps == 0;
            ramps++;
        end
        ramp_was = ramp_enable;
    end

    function automatic real ramp_drop(input bit first, input real elapsed);
        real position, share;
        int  index;
        position = elapsed / clock_ns;
        if (position <= 0.0) return 0.0;
        index = $rtoi(position);
        if (index >= SLOPE_STROBES) index = SLOPE_STROBES - 1;
        share = position - index;
        if (first)
            return ramp_drop_first[index] + share * (ramp_drop_first[index + 1] - ramp_drop_first[index]);
        return ramp_drop_later[index] + share * (ramp_drop_later[index + 1] - ramp_drop_later[index]);
    endfunction

    function automatic real vth_volts();
        real level;
        if (vth_precharge !== 1'b0 || vth_step !== 1'b1) return 0.0;
        level = (first_conversion ? vth_start_first : vth_start_later) * lift_scale();
        if (ramp_enable === 1'b1 && ramp_reset === 1'b0)
            level -= ramp_drop(first_ramp, $realtime - ramp_start);
        return level;
    endfunction

    // ------------------------------------------------------------ comparator
    // Decides at the strobe's rising edge; the output latch holds the
    // decision while the strobe is low.
    initial cmp = 1'b0;

    always @(cmp_clock) begin
        if (rose(strobe_was, cmp_clock))
            cmp <= #(COMPARATOR_DELAY) comparator_input() - vth_volts() > comparator_threshold;
        strobe_was = cmp_clock;
    end

    // ------------------------------------------------------------ expected codes
    // From the same equations, with the sequencer's plan: the left top is
    // selected one clock after the groups join and the right one sixteen
    // clocks after; SAR strobes before the ramp, then one strobe a clock.
    function automatic real word_volts(input logic [4:0] word);
        real volts;
        volts = 0.0;
        for (int b = 0; b < 5; b++) volts += bit_weight[b] * word[b];
        return volts * dac_scale();
    endfunction

    function automatic logic [7:0] predict(input int core, input bit first, input real wait_ns);
        real        top, threshold, drop;
        logic [4:0] word, trial;
        logic [2:0] count;
        bit         flipped;
        top = (1.0 - mux_share) *
              (average_offset + average_gain * (group[core][0] + group[core][1] +
                                                group[core][2] + group[core][3]) / 4.0
               - top_droop * wait_ns) + mux_offset;
        threshold = (first ? vth_start_first : vth_start_later) * lift_scale();
        word = 5'b00000;
        for (int b = 4; b >= 0; b--) begin
            trial    = word;
            trial[b] = 1'b1;
            if (!(level_of(charge_of(top) + word_volts(trial)) - threshold > comparator_threshold)) word = trial;
        end
        count   = 3'd0;
        flipped = 1'b0;
        for (int k = 1; k <= SLOPE_STROBES && !flipped; k++) begin
            drop = first ? ramp_drop_first[k] : ramp_drop_later[k];
            if (level_of(charge_of(top) + word_volts(word)) - (threshold - drop) > comparator_threshold) begin
                count   = 3'(SLOPE_STROBES - k);
                flipped = 1'b1;
            end
        end
        return {~word, count};
    endfunction

    initial begin
        expected_left  = 8'd0;
        expected_right = 8'd0;
    end

endmodule
