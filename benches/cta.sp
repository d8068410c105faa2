mbaquad cta bench: core transfer from pixel cells, gain at each group top
* ---------------------------------------------------------------------------
* cta.sp -- core transfer, gain per CTA and row, pedestal, dips, gate drift
* ---------------------------------------------------------------------------
* One core fed by four 3T pixels (two rows, two columns) through their row
* drivers, eight short strips in one transient: both rows by the strip
* timing, averaging from clock 24, all bits high in clock 25 (the SAR step
* on the array itself), three idle clocks; the next strip's light falls in
* clocks 24 to 28. The pixels of a strip sit at unlike levels (table
* below), so the two columns of the core differ; strips 6 and 7 repeat
* strips 2 and 4 with the group selects advanced by 1 ns against the
* auto-zero release.
*
* The gain is read at each group top before averaging, between strips 2
* and 4, against the column difference measured at the sampling instants:
* T0 = CTA A row 0, T1 = CTA B row 0, T2 = CTA A row 1, T3 = CTA B row 1.
* The pedestal, SAR step and transfer are read on VTOP after averaging,
* as the codes see them; column_mv is the mean of the four pixels'
* differences. bend_steps is the largest deviation of strips 1, 3 and 5
* from the line through strips 2 and 4, in SAR steps.

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tedge  = 1n
.param tstrip = {29*tclk}
.param tstart = 100n
.param strips = 8
.param tstop  = {tstart + strips*tstrip}
.param radv   = 1n
.param window = {5*tclk}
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
* One strip, repeated: clock k spans [k, k+1)*tclk from the strip start,
* with the sequencer's edges. Every control starts low, as after the
* conversions of a previous strip, except the pixel resets, which hold the
* photodiodes at VREFH until the first strip as in idle.
VTRST  trst  0 pwl(0 0 {tedge} {vdd} {1*tclk} {vdd} {1*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VCLAMP clamp 0 pwl(0 0 {tedge} {vdd}
+ {1*tclk}  {vdd} {1*tclk+tedge}  0 {6*tclk}  0 {6*tclk+tedge}  {vdd}
+ {7*tclk}  {vdd} {7*tclk+tedge}  0 {12*tclk} 0 {12*tclk+tedge} {vdd}
+ {13*tclk} {vdd} {13*tclk+tedge} 0 {18*tclk} 0 {18*tclk+tedge} {vdd}
+ {19*tclk} {vdd} {19*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VAZ    az    0 pwl(0 0 {tedge} {vdd}
+ {5.5*tclk}  {vdd} {5.5*tclk+tedge}  0 {12*tclk} 0 {12*tclk+tedge} {vdd}
+ {17.5*tclk} {vdd} {17.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VAVG   avg   0 pwl(0 0 {24*tclk} 0 {24*tclk+tedge} {vdd} {tstrip-tedge} {vdd} {tstrip} 0) r=0 td={tstart}
VBITS  bits  0 pwl(0 0 {25*tclk} 0 {25*tclk+tedge} {vdd} {26*tclk} {vdd} {26*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}

* Row offset lines: high from clock 0; B3's falls at the rise of row clock
* toff3, B4's at row clock toff4, as the sequencer.
VOFF30 off30 0 pwl(0 0 {tedge} {vdd} {toff3*tclk}    {vdd} {toff3*tclk+tedge}    0 {tstrip} 0) r=0 td={tstart}
VOFF40 off40 0 pwl(0 0 {tedge} {vdd} {toff4*tclk}    {vdd} {toff4*tclk+tedge}    0 {tstrip} 0) r=0 td={tstart}
VOFF31 off31 0 pwl(0 0 {tedge} {vdd} {(toff3+12)*tclk} {vdd} {(toff3+12)*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VOFF41 off41 0 pwl(0 0 {tedge} {vdd} {(toff4+12)*tclk} {vdd} {(toff4+12)*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}

* Group selects: closed from the rising edge of clock 6 to the falling edge
* of clock 11 of each row; from strip 6 on they come radv early.
VSEL0N sel0n 0 pwl(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {11.5*tclk} {vdd} {11.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VSEL1N sel1n 0 pwl(0 0 {18*tclk} 0 {18*tclk+tedge} {vdd} {23.5*tclk} {vdd} {23.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VSEL0A sel0a 0 pwl(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {11.5*tclk} {vdd} {11.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart-radv}
VSEL1A sel1a 0 pwl(0 0 {18*tclk} 0 {18*tclk+tedge} {vdd} {23.5*tclk} {vdd} {23.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart-radv}
VADV   adv   0 pwl(0 0 {tstart+6*tstrip} 0 {tstart+6*tstrip+tedge} 1)
BSEL0  selr0 0 V = v(adv) > 0.5 ? v(sel0a) : v(sel0n)
BSEL1  selr1 0 V = v(adv) > 0.5 ? v(sel1a) : v(sel1n)

* Pixel rows: select in row clocks 1-5 (signal V1) and 7-11 (reset level
* V2), reset in row clock 6.
VROWS0 rows0 0 pwl(0 0 {1*tclk}  0 {1*tclk+tedge}  {vdd} {6*tclk}  {vdd} {6*tclk+tedge}  0
+ {7*tclk}  0 {7*tclk+tedge}  {vdd} {12*tclk} {vdd} {12*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VROWS1 rows1 0 pwl(0 0 {13*tclk} 0 {13*tclk+tedge} {vdd} {18*tclk} {vdd} {18*tclk+tedge} 0
+ {19*tclk} 0 {19*tclk+tedge} {vdd} {24*tclk} {vdd} {24*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VROWR0 rowr0 0 pwl(0 0 {6*tclk}  0 {6*tclk+tedge}  {vdd} {7*tclk}  {vdd} {7*tclk+tedge}  0 {tstrip} 0) r=0 td={tstart}
VROWR1 rowr1 0 pwl(0 0 {18*tclk} 0 {18*tclk+tedge} {vdd} {19*tclk} {vdd} {19*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VIDLE  idle  0 pwl(0 {vdd} {tstart-tedge} {vdd} {tstart} 0)
BRST0  prst0 0 V = max(v(rowr0), v(idle))
BRST1  prst1 0 V = max(v(rowr1), v(idle))

* The pixels and row drivers are the source of the drawn core's own
* configuration, which lists core alone; where they are listed cells,
* sign-off supplies them in place of these files.
.include $ROOT/cells/rowdrive.spice
.include $ROOT/cells/pixel.spice

XROW0 prst0 rows0 rst0 psel0 vdd 0 rowdrive
XROW1 prst1 rows1 rst1 psel1 vdd 0 rowdrive

XPA0 vdd vrefh rst0 psel0 pda0 cola 0 pixel
XPB0 vdd vrefh rst0 psel0 pdb0 colb 0 pixel
XPA1 vdd vrefh rst1 psel1 pda1 cola 0 pixel
XPB1 vdd vrefh rst1 psel1 pdb1 colb 0 pixel

* ------------------------------------------------------------ light
* Column differences V2 - V1 in volts, strips 0 to 7 (pixel A0, B0, A1, B1):
*   0: 0 0 0 0   1: 0.02 x4   2: 0.06 0.09 0.08 0.11   3: 0.20 x4
*   4: 0.34 0.30 0.32 0.28   5: 0.40 x4   6: as 2   7: as 4
* Strip k's light falls in clocks 24 to 28 of strip k-1, when no row is
* read. Kit junction and a photocurrent sized as in the column bench (18 fF
* at the node, follower gain 0.8, a scale for each process read from the
* kit's threshold shift of the follower's device, so that a crossed corner
* keeps its process's light); the figures use the differences measured on
* the columns.
.param shift = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt}
.param light = {shift > 0.01 ? 1.0 : (shift < -0.01 ? 0.766 : 0.893)}
.param amps  = {light*18f/0.8/window}

.subckt lit PD VSS d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0
XJUNCTION VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
IPHOTO PD VSS pwl(0 0
+ {tstart+0*tstrip+24*tclk} 0 {tstart+0*tstrip+24*tclk+tedge} {d1*amps}
+ {tstart+0*tstrip+29*tclk-tedge} {d1*amps} {tstart+0*tstrip+29*tclk} 0
+ {tstart+1*tstrip+24*tclk} 0 {tstart+1*tstrip+24*tclk+tedge} {d2*amps}
+ {tstart+1*tstrip+29*tclk-tedge} {d2*amps} {tstart+1*tstrip+29*tclk} 0
+ {tstart+2*tstrip+24*tclk} 0 {tstart+2*tstrip+24*tclk+tedge} {d3*amps}
+ {tstart+2*tstrip+29*tclk-tedge} {d3*amps} {tstart+2*tstrip+29*tclk} 0
+ {tstart+3*tstrip+24*tclk} 0 {tstart+3*tstrip+24*tclk+tedge} {d4*amps}
+ {tstart+3*tstrip+29*tclk-tedge} {d4*amps} {tstart+3*tstrip+29*tclk} 0
+ {tstart+4*tstrip+24*tclk} 0 {tstart+4*tstrip+24*tclk+tedge} {d5*amps}
+ {tstart+4*tstrip+29*tclk-tedge} {d5*amps} {tstart+4*tstrip+29*tclk} 0
+ {tstart+5*tstrip+24*tclk} 0 {tstart+5*tstrip+24*tclk+tedge} {d6*amps}
+ {tstart+5*tstrip+29*tclk-tedge} {d6*amps} {tstart+5*tstrip+29*tclk} 0
+ {tstart+6*tstrip+24*tclk} 0 {tstart+6*tstrip+24*tclk+tedge} {d7*amps}
+ {tstart+6*tstrip+29*tclk-tedge} {d7*amps} {tstart+6*tstrip+29*tclk} 0)
.ends lit

XLA0 pda0 0 lit d1=0.02 d2=0.06 d3=0.20 d4=0.34 d5=0.40 d6=0.06 d7=0.34
XLB0 pdb0 0 lit d1=0.02 d2=0.09 d3=0.20 d4=0.30 d5=0.40 d6=0.09 d7=0.30
XLA1 pda1 0 lit d1=0.02 d2=0.08 d3=0.20 d4=0.32 d5=0.40 d6=0.08 d7=0.32
XLB1 pdb1 0 lit d1=0.02 d2=0.11 d3=0.20 d4=0.28 d5=0.40 d6=0.11 d7=0.28

* ------------------------------------------------------------ loads
* Column wire estimate 400 fF; VTOP carries the inmux and comparator input,
* about 15 fF.
CCOLA cola 0 400f
CCOLB colb 0 400f
CTOP  vtop 0 15f

* ------------------------------------------------------------ device
XDUT cola colb clamp az selr0 selr1 trst avg off40 off41 off30 off31
+    bits bits bits bits bits vtop vrefh vrefl vdd 0 core

.control
set num_threads=1
save v(vtop) v(cola) v(colb) v(xdut.xctaa.gate) v(xdut.xctab.gate)
+ v(xdut.xarray.t0) v(xdut.xarray.t1) v(xdut.xarray.t2) v(xdut.xarray.t3)
+ v(xdut.outa) v(xdut.outb)
* A 2 ns step moved the gains by 0.2% at most against 0.5 ns, at 40% of
* the time (design notes 3.12).
tran 2n $&tstop

* ---------------------------------------------------------- per strip
* top: VTOP after averaging; step: SAR step; dcol: mean column difference;
* g and d: each group top before averaging and its pixel's difference
let n    = strips
let top  = vector(n)
let step = vector(n)
let dcol = vector(n)
let g0 = vector(n)
let g1 = vector(n)
let g2 = vector(n)
let g3 = vector(n)
let d0 = vector(n)
let d1 = vector(n)
let d2 = vector(n)
let d3 = vector(n)
let k = 0
repeat $&n
  let t0 = tstart + k*tstrip
  let tr = t0 + 24.9*tclk
  let tb = t0 + 25.9*tclk
  let tg = t0 + 23.9*tclk
  meas tran vtr find v(vtop) at=$&tr
  meas tran vtb find v(vtop) at=$&tb
  meas tran vg0 find v(xdut.xarray.t0) at=$&tg
  meas tran vg1 find v(xdut.xarray.t1) at=$&tg
  meas tran vg2 find v(xdut.xarray.t2) at=$&tg
  meas tran vg3 find v(xdut.xarray.t3) at=$&tg
  let top[k]  = vtr
  let step[k] = (vtb - vtr)/31
  let g0[k] = vg0
  let g1[k] = vg1
  let g2[k] = vg2
  let g3[k] = vg3
* column differences at the sampling instants: release and select open
  let ts1 = t0 + 5.5*tclk - 1n
  let ts2 = t0 + 11.5*tclk - 1n
  meas tran a1 find v(cola) at=$&ts1
  meas tran a2 find v(cola) at=$&ts2
  meas tran b1 find v(colb) at=$&ts1
  meas tran b2 find v(colb) at=$&ts2
  let d0[k] = a2 - a1
  let d1[k] = b2 - b1
  let ts1 = t0 + 17.5*tclk - 1n
  let ts2 = t0 + 23.5*tclk - 1n
  meas tran a1 find v(cola) at=$&ts1
  meas tran a2 find v(cola) at=$&ts2
  meas tran b1 find v(colb) at=$&ts1
  meas tran b2 find v(colb) at=$&ts2
  let d2[k] = a2 - a1
  let d3[k] = b2 - b1
  let dcol[k] = (d0[k] + d1[k] + d2[k] + d3[k])/4
  let k = k + 1
end

* ---------------------------------------------------------- gate drift
* Each CTA's gate over each transfer phase of the 0.40 V strip, from the
* auto-zero release (the gate frozen, the source back at VREFH) to just
* before the select opens (the source back near its auto-zero level):
* leakage of the diode switch and coupling from the drain, which moves the
* source's end level by as much; the largest change.
let gate_drift = 0
let t0 = tstart + 5*tstrip
foreach row 0 12
  let tg1 = t0 + ($row + 6)*tclk - 2n
  let tg2 = t0 + ($row + 11.5)*tclk - 1n
  meas tran ga1 find v(xdut.xctaa.gate) at=$&tg1
  meas tran ga2 find v(xdut.xctaa.gate) at=$&tg2
  meas tran gb1 find v(xdut.xctab.gate) at=$&tg1
  meas tran gb2 find v(xdut.xctab.gate) at=$&tg2
  if abs(ga2 - ga1) > abs(gate_drift)
    let gate_drift = ga2 - ga1
  end
  if abs(gb2 - gb1) > abs(gate_drift)
    let gate_drift = gb2 - gb1
  end
end

* ---------------------------------------------------------- figures
let sar_step       = mean(step)
let gain_a_row0    = (g0[4] - g0[2])/(d0[4] - d0[2])
let gain_b_row0    = (g1[4] - g1[2])/(d1[4] - d1[2])
let gain_a_row1    = (g2[4] - g2[2])/(d2[4] - d2[2])
let gain_b_row1    = (g3[4] - g3[2])/(d3[4] - d3[2])
let adv_a_row0     = (g0[7] - g0[6])/(d0[7] - d0[6])
let adv_b_row0     = (g1[7] - g1[6])/(d1[7] - d1[6])
let adv_a_row1     = (g2[7] - g2[6])/(d2[7] - d2[6])
let adv_b_row1     = (g3[7] - g3[6])/(d3[7] - d3[6])
* the mean transfer as the codes see it, and its advanced-select copy
let gain_mean      = (top[4] - top[2])/(dcol[4] - dcol[2])
let gain_advanced  = (top[7] - top[6])/(dcol[7] - dcol[6])
let advanced_shift_pct = 100*(gain_advanced - gain_mean)/gain_mean
let pedestal_steps = top[0]/sar_step
let gate_drift_mv  = 1000*gate_drift
let sar_step_mv    = 1000*sar_step
let bend_2         = (top[1] - top[2] - gain_mean*(dcol[1] - dcol[2]))/sar_step
let bend_4         = (top[3] - top[2] - gain_mean*(dcol[3] - dcol[2]))/sar_step
let bend_6         = (top[5] - top[2] - gain_mean*(dcol[5] - dcol[2]))/sar_step
let bend_steps     = abs(bend_2)
if abs(bend_4) > bend_steps
  let bend_steps = abs(bend_4)
end
if abs(bend_6) > bend_steps
  let bend_steps = abs(bend_6)
end
let transfer_mv_1  = 1000*top[0]
let transfer_mv_2  = 1000*top[1]
let transfer_mv_3  = 1000*top[2]
let transfer_mv_4  = 1000*top[3]
let transfer_mv_5  = 1000*top[4]
let transfer_mv_6  = 1000*top[5]
let column_mv_1    = 1000*dcol[0]
let column_mv_2    = 1000*dcol[1]
let column_mv_3    = 1000*dcol[2]
let column_mv_4    = 1000*dcol[3]
let column_mv_5    = 1000*dcol[4]
let column_mv_6    = 1000*dcol[5]

* ---------------------------------------------------------- dips
* Lowest level of each group top and drain over every transfer, from the
* select closing to its opening, all strips. dip_floating_mv is the lowest
* drain level over the whole run: after the select opens the kick falls
* and pulls the isolated drain down through the PMOS's drain-well junction.
let dip_t0_mv   = 1000
let dip_t1_mv   = 1000
let dip_t2_mv   = 1000
let dip_t3_mv   = 1000
let dip_outa_mv = 1000
let dip_outb_mv = 1000
let k = 0
repeat $&n
  foreach row 0 12
    let tw1 = tstart + k*tstrip + ($row + 6)*tclk
    let tw2 = tstart + k*tstrip + ($row + 11.5)*tclk
    meas tran m0 min v(xdut.xarray.t0) from=$&tw1 to=$&tw2
    meas tran m1 min v(xdut.xarray.t1) from=$&tw1 to=$&tw2
    meas tran m2 min v(xdut.xarray.t2) from=$&tw1 to=$&tw2
    meas tran m3 min v(xdut.xarray.t3) from=$&tw1 to=$&tw2
    meas tran ma min v(xdut.outa) from=$&tw1 to=$&tw2
    meas tran mb min v(xdut.outb) from=$&tw1 to=$&tw2
    if 1000*m0 < dip_t0_mv
      let dip_t0_mv = 1000*m0
    end
    if 1000*m1 < dip_t1_mv
      let dip_t1_mv = 1000*m1
    end
    if 1000*m2 < dip_t2_mv
      let dip_t2_mv = 1000*m2
    end
    if 1000*m3 < dip_t3_mv
      let dip_t3_mv = 1000*m3
    end
    if 1000*ma < dip_outa_mv
      let dip_outa_mv = 1000*ma
    end
    if 1000*mb < dip_outb_mv
      let dip_outb_mv = 1000*mb
    end
  end
  let k = k + 1
end
let dip_floating_mv = 1000*vecmin(v(xdut.outa))
if 1000*vecmin(v(xdut.outb)) < dip_floating_mv
  let dip_floating_mv = 1000*vecmin(v(xdut.outb))
end
let dip_top_mv   = dip_t0_mv
if dip_t1_mv < dip_top_mv
  let dip_top_mv = dip_t1_mv
end
if dip_t2_mv < dip_top_mv
  let dip_top_mv = dip_t2_mv
end
if dip_t3_mv < dip_top_mv
  let dip_top_mv = dip_t3_mv
end
let dip_drain_mv = dip_outa_mv
if dip_outb_mv < dip_drain_mv
  let dip_drain_mv = dip_outb_mv
end

* Each of the four group-top gains is printed under gain, which the row
* judges, and under its own name.
let gain = gain_a_row0
print gain
let gain = gain_b_row0
print gain
let gain = gain_a_row1
print gain
let gain = gain_b_row1
print gain
print gain_a_row0 gain_b_row0 gain_a_row1 gain_b_row1
print adv_a_row0 adv_b_row0 adv_a_row1 adv_b_row1
print gain_mean gain_advanced advanced_shift_pct
print pedestal_steps sar_step_mv gate_drift_mv
print dip_top_mv dip_drain_mv dip_t0_mv dip_t1_mv dip_t2_mv dip_t3_mv dip_outa_mv dip_outb_mv
print dip_floating_mv
print bend_steps bend_2 bend_4 bend_6
print transfer_mv_1 transfer_mv_2 transfer_mv_3 transfer_mv_4 transfer_mv_5 transfer_mv_6
print column_mv_1 column_mv_2 column_mv_3 column_mv_4 column_mv_5 column_mv_6
rusage time
.endc
.end
