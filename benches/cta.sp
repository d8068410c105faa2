mbaquad cta bench: transfer of the core at six column differences
* ---------------------------------------------------------------------------
* cta.sp -- core transfer, gain, pedestal and gate drift
* ---------------------------------------------------------------------------
* One core, both columns driven alike, eight short strips in one transient:
* both rows by the strip timing, averaging from clock 24, all bits high in
* clock 25 (the SAR step on the array itself), three idle clocks. Strips 0
* to 5 take the six column differences; strips 6 and 7 repeat 0.06 V and
* 0.34 V with the group selects advanced by 1 ns against the auto-zero
* release. Figures are read at fixed instants inside the run. bend_steps
* is the largest deviation of the 0.02, 0.20 and 0.40 V strips from the
* line through the 0.06 V and 0.34 V strips, in SAR steps.

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tedge  = 1n
.param tstrip = {29*tclk}
.param tstart = 100n
.param strips = 8
.param tstop  = {tstart + strips*tstrip}
.param vreset = 0.65
.param radv   = 1n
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
* One strip, repeated: clock k spans [k, k+1)*tclk from the strip start.
* Every control starts low, as after the conversions of a previous strip.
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

* Group selects: closed from the rising edge of clock 6 to the falling edge
* of clock 11 of each row; from strip 6 on they come radv early.
VSEL0N sel0n 0 pwl(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {11.5*tclk} {vdd} {11.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VSEL1N sel1n 0 pwl(0 0 {18*tclk} 0 {18*tclk+tedge} {vdd} {23.5*tclk} {vdd} {23.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VSEL0A sel0a 0 pwl(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {11.5*tclk} {vdd} {11.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart-radv}
VSEL1A sel1a 0 pwl(0 0 {18*tclk} 0 {18*tclk+tedge} {vdd} {23.5*tclk} {vdd} {23.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart-radv}
VADV   adv   0 pwl(0 0 {tstart+6*tstrip} 0 {tstart+6*tstrip+tedge} 1)
BSEL0  selr0 0 V = v(adv) > 0.5 ? v(sel0a) : v(sel0n)
BSEL1  selr1 0 V = v(adv) > 0.5 ? v(sel1a) : v(sel1n)

* ------------------------------------------------------------ pixel followers
* Row select on in clocks 1-5 (signal V1) and 7-11 (reset V2) of each row.
* The follower is a switch and 20 kOhm from an ideal level; V2 - V1 is the
* strip's column difference, set while the row is off.
VROW   rowon 0 pwl(0 0
+ {1*tclk}  0 {1*tclk+tedge}  {vdd} {6*tclk}  {vdd} {6*tclk+tedge}  0
+ {7*tclk}  0 {7*tclk+tedge}  {vdd} {12*tclk} {vdd} {12*tclk+tedge} 0
+ {13*tclk} 0 {13*tclk+tedge} {vdd} {18*tclk} {vdd} {18*tclk+tedge} 0
+ {19*tclk} 0 {19*tclk+tedge} {vdd} {24*tclk} {vdd} {24*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VPHASE phase 0 pwl(0 1 {6.5*tclk} 1 {6.5*tclk+tedge} 0 {12.5*tclk} 0 {12.5*tclk+tedge} 1
+ {18.5*tclk} 1 {18.5*tclk+tedge} 0 {tstrip} 0) r=0 td={tstart}
VDIFF  diff  0 pwl(0 0
+ {tstart+1*tstrip+50n} 0    {tstart+1*tstrip+50n+tedge} 0.02
+ {tstart+2*tstrip+50n} 0.02 {tstart+2*tstrip+50n+tedge} 0.06
+ {tstart+3*tstrip+50n} 0.06 {tstart+3*tstrip+50n+tedge} 0.20
+ {tstart+4*tstrip+50n} 0.20 {tstart+4*tstrip+50n+tedge} 0.34
+ {tstart+5*tstrip+50n} 0.34 {tstart+5*tstrip+50n+tedge} 0.40
+ {tstart+6*tstrip+50n} 0.40 {tstart+6*tstrip+50n+tedge} 0.06
+ {tstart+7*tstrip+50n} 0.06 {tstart+7*tstrip+50n+tedge} 0.34)
BLEVEL level 0 V = {vreset} - v(diff)*v(phase)
.model follower sw vt={0.5*vdd} vh=0.1 ron=1 roff=1e12
SFOLA  level  follA rowon 0 follower
RFOLA  follA  cola  20k
SFOLB  level  follB rowon 0 follower
RFOLB  follB  colb  20k

* ------------------------------------------------------------ loads
* Column wire estimate 400 fF; VTOP carries the inmux and comparator input,
* about 15 fF.
CCOLA cola 0 400f
CCOLB colb 0 400f
CTOP  vtop 0 15f

* ------------------------------------------------------------ device
XDUT cola colb clamp az selr0 selr1 trst avg bits bits bits bits bits vtop vrefh vrefl vdd 0 core

.control
set num_threads=1
save v(vtop) v(cola) v(colb) v(xdut.xctaa.gate)
tran 0.5n $&tstop

* ---------------------------------------------------------- per strip
let n      = strips
let top    = vector(n)
let step   = vector(n)
let dcol   = vector(n)
let k = 0
repeat $&n
  let t0 = tstart + k*tstrip
  let tr = t0 + 24.9*tclk
  let tb = t0 + 25.9*tclk
  meas tran vtr find v(vtop) at=$&tr
  meas tran vtb find v(vtop) at=$&tb
  let top[k]  = vtr
  let step[k] = (vtb - vtr)/31
* column difference at the sampling instants: release and select open
  let d = 0
  foreach row 0 12
    let ts1 = t0 + ($row + 5.5)*tclk - 1n
    let ts2 = t0 + ($row + 11.5)*tclk - 1n
    meas tran a1 find v(cola) at=$&ts1
    meas tran a2 find v(cola) at=$&ts2
    meas tran b1 find v(colb) at=$&ts1
    meas tran b2 find v(colb) at=$&ts2
    let d = d + (a2 - a1) + (b2 - b1)
  end
  let dcol[k] = d/4
  let k = k + 1
end

* ---------------------------------------------------------- gate drift
* Column A's gate over one transfer length (4.5 clocks) after row 1 of
* the 0.40 V strip: select open, drain settled near the source, column
* still. Only leakage moves the gate then, at the diode switch's worst
* bias (drain about 0.75 V above the gate).
let tg1 = tstart + 5*tstrip + 24.4*tclk
let tg2 = tg1 + 4.5*tclk
meas tran g1 find v(xdut.xctaa.gate) at=$&tg1
meas tran g2 find v(xdut.xctaa.gate) at=$&tg2

* ---------------------------------------------------------- figures
let sar_step       = mean(step)
let gain           = (top[4] - top[2])/(dcol[4] - dcol[2])
let gain_advanced  = (top[7] - top[6])/(dcol[7] - dcol[6])
let pedestal_steps = top[0]/sar_step
let gate_drift_mv  = 1000*(g2 - g1)
let sar_step_mv    = 1000*sar_step
* bend: deviation from the line through the 0.06 V and 0.34 V strips, at
* the 0.02, 0.20 and 0.40 V strips, in SAR steps; the largest magnitude
let bend_2         = (top[1] - top[2] - gain*(dcol[1] - dcol[2]))/sar_step
let bend_4         = (top[3] - top[2] - gain*(dcol[3] - dcol[2]))/sar_step
let bend_6         = (top[5] - top[2] - gain*(dcol[5] - dcol[2]))/sar_step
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
print gain gain_advanced pedestal_steps sar_step_mv gate_drift_mv
print bend_steps bend_2 bend_4 bend_6
print transfer_mv_1 transfer_mv_2 transfer_mv_3 transfer_mv_4 transfer_mv_5 transfer_mv_6
print column_mv_1 column_mv_2 column_mv_3 column_mv_4 column_mv_5 column_mv_6
rusage time
.endc
.end
