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

    `include "mbaquad_column_run.svh"

    // ------------------------------------------------------------ ramp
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
        last_strip = strips;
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

    // ------------------------------------------------------------ levels
    // The levels change with the strip count at the top reset, before either
    // row samples its columns.
    always @(strips_done)
        if (strips_done > 0)
            set_levels(ramp_start + (2 * (strips_done - 1)) * ramp_step,
                       ramp_start + (2 * (strips_done - 1) + 1) * ramp_step);

endmodule
