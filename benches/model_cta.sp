model cta bench -- group tops and joined top of one core, seven short strips
* ---------------------------------------------------------------------------
* model_cta.sp -- CTA transfer of each group for the column model
* ---------------------------------------------------------------------------
* The cta bench's core, pixels and row drivers in strips of 26 clocks: both
* rows by the strip timing, averaging from clock 24. Strip 0, the first
* after idle, is lit inside its own first clock, as the column's first
* strip; its row 0 starts the auto-zero from the power-up gate and
* transfers a few millivolts apart from later strips, by an amount that
* also depends on the other pixels (within about 1 mV over the patterns
* tried), so it is taken once at mid-scale. Strips 1 to 6 carry the cta bench's six transfer
* levels, each lit in clocks 24 and 25 of the strip before. The array top
* carries the selector (open) and the comparator input's wire, as in the
* column. Printed for each strip k and group j (T0 = A row 0, T1 = B row 0,
* T2 = A row 1, T3 = B row 1): the group top before averaging (groupj_k),
* the joined top after it (top_k), and the pixel's column difference at the
* sampling instants (differencej_k).
* The model bench supplies the corner and the cells.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tedge  = 1n
.param tstrip = {26*tclk}
.param tstart = 200n
.param strips = 7
.param tstop  = {tstart + strips*tstrip}
.param window = {2*tclk}
.param first  = {0.6*tclk}
.param toff3  = 8
.param toff4  = 11
.csparam tclk   = {tclk}
.csparam tstrip = {tstrip}
.csparam tstart = {tstart}
.csparam strips = {strips}
.csparam tstop  = {tstop}

* ------------------------------------------------------------ supplies
VSUPPLY  vdd      0 {vdd}
VREFHIGH refhigh  0 1.2
RREFHIGH refhigh  vrefh 10
VREFLOW  reflow   0 0.4
RREFLOW  reflow   vrefl 10

* ------------------------------------------------------------ controls
* One strip, repeated, with the sequencer's edges: clock k spans
* [k, k+1) tclk from the strip start. Before the first strip the controls
* stand as the sequencer holds them in idle: columns clamped, row offset
* lines and pixel resets high, everything else low. Each control reaches
* its plan from half the supply in the first 0.2 ns, as the column's
* logic bridges leave their unknown level at power-up, so that the first
* strip's row 0 auto-zero starts from the same gate.
VTRST  trst_plan  0 pwl(0 0 {tedge} {vdd} {1*tclk} {vdd} {1*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VCLAMP clamp_strip 0 pwl(0 0 {tedge} {vdd}
+ {1*tclk}  {vdd} {1*tclk+tedge}  0 {6*tclk}  0 {6*tclk+tedge}  {vdd}
+ {7*tclk}  {vdd} {7*tclk+tedge}  0 {12*tclk} 0 {12*tclk+tedge} {vdd}
+ {13*tclk} {vdd} {13*tclk+tedge} 0 {18*tclk} 0 {18*tclk+tedge} {vdd}
+ {19*tclk} {vdd} {19*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VAZ    az_plan    0 pwl(0 0 {tedge} {vdd}
+ {5.5*tclk}  {vdd} {5.5*tclk+tedge}  0 {12*tclk} 0 {12*tclk+tedge} {vdd}
+ {17.5*tclk} {vdd} {17.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VAVG   avg_plan   0 pwl(0 0 {24*tclk} 0 {24*tclk+tedge} {vdd} {tstrip-tedge} {vdd} {tstrip} 0) r=0 td={tstart}

* Row offset lines: high from clock 0, B3's falls at row clock toff3 and
* B4's at row clock toff4.
VOFF30 off30_strip 0 pwl(0 0 {tedge} {vdd} {toff3*tclk}    {vdd} {toff3*tclk+tedge}    0 {tstrip} 0) r=0 td={tstart}
VOFF40 off40_strip 0 pwl(0 0 {tedge} {vdd} {toff4*tclk}    {vdd} {toff4*tclk+tedge}    0 {tstrip} 0) r=0 td={tstart}
VOFF31 off31_strip 0 pwl(0 0 {tedge} {vdd} {(toff3+12)*tclk} {vdd} {(toff3+12)*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VOFF41 off41_strip 0 pwl(0 0 {tedge} {vdd} {(toff4+12)*tclk} {vdd} {(toff4+12)*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}

VHOLD  hold 0 pwl(0 {vdd} {tstart+tedge} {vdd} {tstart+2*tedge} 0)
BCLAMP clamp_plan 0 V = max(v(clamp_strip), v(hold))
BOFF30 off30_plan 0 V = max(v(off30_strip), v(hold))
BOFF40 off40_plan 0 V = max(v(off40_strip), v(hold))
BOFF31 off31_plan 0 V = max(v(off31_strip), v(hold))
BOFF41 off41_plan 0 V = max(v(off41_strip), v(hold))

* Group selects: from the rising edge of row clock 6 to the falling edge of
* row clock 11.
VSEL0  selr0_plan 0 pwl(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {11.5*tclk} {vdd} {11.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VSEL1  selr1_plan 0 pwl(0 0 {18*tclk} 0 {18*tclk+tedge} {vdd} {23.5*tclk} {vdd} {23.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}

* Pixel rows: select in row clocks 1-5 (V1) and 7-11 (V2), reset in row
* clock 6; the photodiodes are held at VREFH until the first strip.
VROWS0 rows0_plan 0 pwl(0 0 {1*tclk}  0 {1*tclk+tedge}  {vdd} {6*tclk}  {vdd} {6*tclk+tedge}  0
+ {7*tclk}  0 {7*tclk+tedge}  {vdd} {12*tclk} {vdd} {12*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VROWS1 rows1_plan 0 pwl(0 0 {13*tclk} 0 {13*tclk+tedge} {vdd} {18*tclk} {vdd} {18*tclk+tedge} 0
+ {19*tclk} 0 {19*tclk+tedge} {vdd} {24*tclk} {vdd} {24*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VROWR0 rowr0 0 pwl(0 0 {6*tclk}  0 {6*tclk+tedge}  {vdd} {7*tclk}  {vdd} {7*tclk+tedge}  0 {tstrip} 0) r=0 td={tstart}
VROWR1 rowr1 0 pwl(0 0 {18*tclk} 0 {18*tclk+tedge} {vdd} {19*tclk} {vdd} {19*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VIDLE  idle  0 pwl(0 {vdd} {tstart-tedge} {vdd} {tstart} 0)
BRST0  prst0_plan 0 V = max(v(rowr0), v(idle))
BRST1  prst1_plan 0 V = max(v(rowr1), v(idle))

* power-up from half the supply
VPOWER power 0 pwl(0 1 1p 1 201p 0)
BUP_clamp clamp  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(clamp_plan)
BUP_az    az     0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(az_plan)
BUP_trst  trst   0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(trst_plan)
BUP_avg   avg    0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(avg_plan)
BUP_off30 off30  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(off30_plan)
BUP_off40 off40  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(off40_plan)
BUP_off31 off31  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(off31_plan)
BUP_off41 off41  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(off41_plan)
BUP_selr0 selr0  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(selr0_plan)
BUP_selr1 selr1  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(selr1_plan)
BUP_rows0 rows0  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(rows0_plan)
BUP_rows1 rows1  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(rows1_plan)
BUP_prst0 prst0  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(prst0_plan)
BUP_prst1 prst1  0 V = v(power)*0.5*{vdd} + (1 - v(power))*v(prst1_plan)

XROW0 prst0 rows0 rst0 psel0 vdd 0 rowdrive
XROW1 prst1 rows1 rst1 psel1 vdd 0 rowdrive

XPA0 vdd vrefh rst0 psel0 pda0 cola 0 pixel
XPB0 vdd vrefh rst0 psel0 pdb0 colb 0 pixel
XPA1 vdd vrefh rst1 psel1 pda1 cola 0 pixel
XPB1 vdd vrefh rst1 psel1 pdb1 colb 0 pixel

* ------------------------------------------------------------ light
* Column differences V2 - V1 in volts, strips 0 to 6 (pixel A0, B0, A1, B1):
*   0: 0.20 x4 (first strip)   1: 0 0 0 0   2: 0.02 x4
*   3: 0.06 0.09 0.08 0.11     4: 0.20 x4   5: 0.34 0.30 0.32 0.28
*   6: 0.40 x4
* Photocurrent sized as in the column bench; the fits use the differences
* measured on the columns.
.param shift = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt}
.param light = {shift > 0.01 ? 1.0 : (shift < -0.01 ? 0.766 : 0.893)}
.param amps  = {light*18f/0.8/window}
.param early = {light*18f/0.8/first}

.subckt lit PD VSS d0=0 d2=0 d3=0 d4=0 d5=0 d6=0
XJUNCTION VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
IPHOTO PD VSS pwl(0 0
+ {tstart+0.2*tclk} 0 {tstart+0.2*tclk+tedge} {d0*early}
+ {tstart+0.2*tclk+first} {d0*early} {tstart+0.2*tclk+first+tedge} 0
+ {tstart+1*tstrip+24*tclk} 0 {tstart+1*tstrip+24*tclk+tedge} {d2*amps}
+ {tstart+1*tstrip+26*tclk-tedge} {d2*amps} {tstart+1*tstrip+26*tclk} 0
+ {tstart+2*tstrip+24*tclk} 0 {tstart+2*tstrip+24*tclk+tedge} {d3*amps}
+ {tstart+2*tstrip+26*tclk-tedge} {d3*amps} {tstart+2*tstrip+26*tclk} 0
+ {tstart+3*tstrip+24*tclk} 0 {tstart+3*tstrip+24*tclk+tedge} {d4*amps}
+ {tstart+3*tstrip+26*tclk-tedge} {d4*amps} {tstart+3*tstrip+26*tclk} 0
+ {tstart+4*tstrip+24*tclk} 0 {tstart+4*tstrip+24*tclk+tedge} {d5*amps}
+ {tstart+4*tstrip+26*tclk-tedge} {d5*amps} {tstart+4*tstrip+26*tclk} 0
+ {tstart+5*tstrip+24*tclk} 0 {tstart+5*tstrip+24*tclk+tedge} {d6*amps}
+ {tstart+5*tstrip+26*tclk-tedge} {d6*amps} {tstart+5*tstrip+26*tclk} 0)
.ends lit

XLA0 pda0 0 lit d0=0.20 d2=0.02 d3=0.06 d4=0.20 d5=0.34 d6=0.40
XLB0 pdb0 0 lit d0=0.20 d2=0.02 d3=0.09 d4=0.20 d5=0.30 d6=0.40
XLA1 pda1 0 lit d0=0.20 d2=0.02 d3=0.08 d4=0.20 d5=0.32 d6=0.40
XLB1 pdb1 0 lit d0=0.20 d2=0.02 d3=0.11 d4=0.20 d5=0.28 d6=0.40

* ------------------------------------------------------------ loads
* Column wire estimate 400 fF; the array top meets the open selector, whose
* output carries the comparator input's wire.
CCOLA cola   0 400f
CCOLB colb   0 400f
CWM   cmp_in 0 5f
XMUX  vtop 0 0 0 cmp_in vdd 0 inmux

* ------------------------------------------------------------ device
* The group tops take a millivolt of switch charge at each release, which
* the solver resolves only at a tight tolerance.
.option reltol=1e-5

XDUT cola colb clamp az selr0 selr1 trst avg off40 off41 off30 off31
+    0 0 0 0 0 vtop vrefh vrefl vdd 0 core

.control
set num_threads=1
save v(vtop) v(cola) v(colb) v(xdut.xarray.t0) v(xdut.xarray.t1) v(xdut.xarray.t2) v(xdut.xarray.t3)
tran 2n $&tstop

* ---------------------------------------------------------- per strip
* group tops 0.1 clock before averaging, joined top 0.9 clock after it,
* column differences where the auto-zero and the group select open
let k = 0
repeat $&strips
  let t0 = tstart + k*tstrip
  let tg = t0 + 23.9*tclk
  let tt = t0 + 24.9*tclk
  meas tran top find v(vtop) at=$&tt
  meas tran group0 find v(xdut.xarray.t0) at=$&tg
  meas tran group1 find v(xdut.xarray.t1) at=$&tg
  meas tran group2 find v(xdut.xarray.t2) at=$&tg
  meas tran group3 find v(xdut.xarray.t3) at=$&tg
  let ts1 = t0 + 5.5*tclk - 1n
  let ts2 = t0 + 11.5*tclk - 1n
  meas tran a1 find v(cola) at=$&ts1
  meas tran a2 find v(cola) at=$&ts2
  meas tran b1 find v(colb) at=$&ts1
  meas tran b2 find v(colb) at=$&ts2
  let difference0 = a2 - a1
  let difference1 = b2 - b1
  let ts1 = t0 + 17.5*tclk - 1n
  let ts2 = t0 + 23.5*tclk - 1n
  meas tran a1 find v(cola) at=$&ts1
  meas tran a2 find v(cola) at=$&ts2
  meas tran b1 find v(colb) at=$&ts1
  meas tran b2 find v(colb) at=$&ts2
  let difference2 = a2 - a1
  let difference3 = b2 - b1
  echo "top_$&k = $&top"
  echo "group0_$&k = $&group0"
  echo "group1_$&k = $&group1"
  echo "group2_$&k = $&group2"
  echo "group3_$&k = $&group3"
  echo "difference0_$&k = $&difference0"
  echo "difference1_$&k = $&difference1"
  echo "difference2_$&k = $&difference2"
  echo "difference3_$&k = $&difference3"
  let k = k + 1
end

* ---------------------------------------------------------- column line
* Creep of column A in the dark strip's first sample, 2.5 and 4.5 clocks
* after the clamp release, and its level at the second sample.
let te = tstart + tstrip + 3.5*tclk - 1n
let tl = tstart + tstrip + 5.5*tclk - 1n
let tr = tstart + tstrip + 11.5*tclk - 1n
meas tran creep_early find v(cola) at=$&te
meas tran creep_late  find v(cola) at=$&tl
meas tran reset_level find v(cola) at=$&tr
echo "creep_early = $&creep_early"
echo "creep_late = $&creep_late"
echo "reset_level = $&reset_level"
rusage time
.endc
.end
