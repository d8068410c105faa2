* -----------------------------------------------------------------------------
* mbaquad.spice -- column converter for one 2x4 pixel strip
* -----------------------------------------------------------------------------
* Included by the benches. The deck defines the .model seq_logic (d_cosim of
* the compiled sequencer) and the bridge models logic_input and
* logic_output, so that it can name the project root.

.subckt mbaquad VDD VSS VREFH VREFL CLK RESET_N START IBIAS TRIM2 TRIM1 TRIM0 RAMP_ON
+ PD00 PD01 PD02 PD03 PD10 PD11 PD12 PD13

* ------------------------------------------------------------ logic
* The code leaves through the logic's log line only: the simulator's link to
* Icarus carries at most 32 bits a port, so the output vector holds the
* 31 controls and valid.
Ainput  [CLK RESET_N START CMP_OUT] [clock_d reset_n_d start_d cmp_d] logic_input
Aseq    [clock_d reset_n_d start_d cmp_d]
+       [clamp_d auto_zero_d select_row0_d select_row1_d top_reset_d average_d
+        offset4_row1_d offset4_row0_d offset3_row1_d offset3_row0_d
+        bl4_d bl3_d bl2_d bl1_d bl0_d br4_d br3_d br2_d br1_d br0_d
+        pixel_reset1_d pixel_reset0_d row_select1_d row_select0_d
+        mux_left_d mux_right_d vth_precharge_d vth_step_d ramp_enable_d ramp_reset_d cmp_clock_d
+        valid_d] seq_logic
Aoutput [clamp_d auto_zero_d select_row0_d select_row1_d top_reset_d average_d
+        offset4_row1_d offset4_row0_d offset3_row1_d offset3_row0_d
+        bl4_d bl3_d bl2_d bl1_d bl0_d br4_d br3_d br2_d br1_d br0_d
+        pixel_reset1_d pixel_reset0_d row_select1_d row_select0_d
+        mux_left_d mux_right_d vth_precharge_d vth_step_d ramp_enable_d ramp_reset_d cmp_clock_d]
+       [clamp auto_zero select_row0 select_row1 top_reset average
+        offset4_row1 offset4_row0 offset3_row1 offset3_row0
+        bl4 bl3 bl2 bl1 bl0 br4 br3 br2 br1 br0
+        pixel_reset1 pixel_reset0 row_select1 row_select0
+        mux_left mux_right vth_precharge vth_step RAMP_ON ramp_reset cmp_clock] logic_output

* ------------------------------------------------------------ pixel rows
XROW0 pixel_reset0 row_select0 RST0 SEL0 VDD VSS rowdrive
XROW1 pixel_reset1 row_select1 RST1 SEL1 VDD VSS rowdrive

XP00 VDD VREFH RST0 SEL0 PD00 COL0 VSS pixel
XP01 VDD VREFH RST0 SEL0 PD01 COL1 VSS pixel
XP02 VDD VREFH RST0 SEL0 PD02 COL2 VSS pixel
XP03 VDD VREFH RST0 SEL0 PD03 COL3 VSS pixel
XP10 VDD VREFH RST1 SEL1 PD10 COL0 VSS pixel
XP11 VDD VREFH RST1 SEL1 PD11 COL1 VSS pixel
XP12 VDD VREFH RST1 SEL1 PD12 COL2 VSS pixel
XP13 VDD VREFH RST1 SEL1 PD13 COL3 VSS pixel

* ------------------------------------------------------------ wire estimates
* A column line of about 400 rows at 1 fF a row; the array's other pixels
* are off and add only their select junctions, lumped here.
CW0 COL0 VSS 400f
CW1 COL1 VSS 400f
CW2 COL2 VSS 400f
CW3 COL3 VSS 400f
CWM CMP_IN VSS 5f
CWT VTH    VSS 5f
CWR RAMP   VSS 10f

* ------------------------------------------------------------ quadrant cores
XCORE_L COL0 COL1 clamp auto_zero select_row0 select_row1 top_reset average
+       offset4_row0 offset4_row1 offset3_row0 offset3_row1
+       bl4 bl3 bl2 bl1 bl0 VTOP_L VREFH VREFL VDD VSS core
XCORE_R COL2 COL3 clamp auto_zero select_row0 select_row1 top_reset average
+       offset4_row0 offset4_row1 offset3_row0 offset3_row1
+       br4 br3 br2 br1 br0 VTOP_R VREFH VREFL VDD VSS core

* ------------------------------------------------------------ conversion
XMUX  VTOP_L VTOP_R mux_left mux_right CMP_IN VDD VSS inmux
XVTH  RAMP VTH vth_precharge vth_step VREFH VREFL VDD VSS vth
XCMP  CMP_IN VTH cmp_clock CMP_OUT VDD VSS cmp
XSINK IBIAS RAMP RAMP_ON ramp_reset TRIM2 TRIM1 TRIM0 VREFH VDD VSS sink

.ends mbaquad
