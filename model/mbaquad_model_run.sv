// ---------------------------------------------------------------------------
// mbaquad_model_run.sv -- sequencer driving the column model, strips in Icarus
// ---------------------------------------------------------------------------
// Plusargs: +parameters=FILE for the model, +signal_RC=VOLTS for each of the
// eight pixels (every one required), +supply=VOLTS (default 1.8),
// +strips=N (default 1). Each code is printed as the co-simulation wrapper
// prints it, followed by the model's own expectation:
//   quadrant_code strip=S side=left|right code=C time_ns=T
//   expected_code strip=S side=left|right code=C

`timescale 1ns/1ps

module mbaquad_model_run;

    `include "mbaquad_column_run.svh"

    // ------------------------------------------------------------ pixels
    int strips = 1;

    initial begin
        real volts;
        for (int row = 0; row < 2; row++)
            for (int column = 0; column < 4; column++) begin
                if (!$value$plusargs($sformatf("signal_%0d%0d=%%f", row, column), volts))
                    $fatal(1, "mbaquad_model_run: +signal_%0d%0d=VOLTS missing", row, column);
                signal[row][column] = volts;
            end
        void'($value$plusargs("supply=%f", supply));
        void'($value$plusargs("strips=%d", strips));
        last_strip = strips - 1;
    end

    initial #(RESET_END + (strips + 2) * (LAST_CLOCK + 1) * PERIOD) begin
        $display("mbaquad_model_run: no code after %0d strips", strips);
        $fatal(1, "mbaquad_model_run: timed out");
    end

endmodule
