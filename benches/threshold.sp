mbaquad threshold bench: comparator threshold at two supplies
* -----------------------------------------------------------------------------
* threshold.sp -- comparator threshold and its supply dependence
* -----------------------------------------------------------------------------
* One core, the selector, vth and the comparator as in the column, all five
* SAR bits high. Each of two phases resets the array top and VTH, steps
* C_K, presets the array top to the VTH capacitor node through a bench
* switch, and then searches the comparator's threshold by halving steps:
* after each strobe a bench integrator moves the top down if the comparator
* read it above VTH, up if below, through a bench capacitor. The threshold
* is the array top minus the VTH capacitor node 1 ns before the last
* strobe. Phase 0 runs at the corner's supply, phase 1 50 mV above it; at
* a corner within 50 mV of 1.98 V the two phases are 1.93 V and 1.98 V, so
* the supply stays inside its range.

* ------------------------------------------------------------ timing
.param tclk     = 100n
.param strobes  = 9
.param tsetup   = 400n
.param tphase   = {tsetup + strobes*tclk + tclk}
.param tstop    = {2*tphase}
.param search   = 16m
.param rise     = 0.2n
.csparam tclk    = {tclk}
.csparam strobes = {strobes}
.csparam search  = {search}
.csparam tsetup  = {tsetup}
.csparam tphase  = {tphase}
.csparam tstop   = {tstop}
.param    supply_low   = {min(vdd, 1.93)}
.csparam supply_volts = {supply_low}

* ------------------------------------------------------------ supplies
* 50 mV step in the middle of phase 1's reset
VSUPPLY vdd   0 pwl(0 {supply_low} {tphase+50n} {supply_low} {tphase+60n} {supply_low+0.05})
VREFHI  refhigh 0 1.2
RREFHI  refhigh vrefh 10
VREFLO  reflow  0 0.4
RREFLO  reflow  vrefl 10

* ------------------------------------------------------------ controls
* Logic levels follow the supply; each phase repeats the same plan.
* TRST and PRE clear the array top and VTH, STEP and the bits rise together,
* the preset switch holds the top from 250 ns to 350 ns.
.param t_clear = 100n
.param t_step  = 200n
.param t_hold0 = 250n
.param t_hold1 = 350n
VCLEAR  clear_unit  0 pwl(0 1 {t_clear} 1 {t_clear+rise} 0
+                          {tphase} 0 {tphase+rise} 1 {tphase+t_clear} 1 {tphase+t_clear+rise} 0)
VSTEP   step_unit   0 pwl(0 0 {t_step} 0 {t_step+rise} 1 {tphase} 1 {tphase+rise} 0
+                          {tphase+t_step} 0 {tphase+t_step+rise} 1)
VHOLD   hold_unit   0 pwl(0 0 {t_hold0} 0 {t_hold0+rise} 1 {t_hold1} 1 {t_hold1+rise} 0
+                          {tphase+t_hold0} 0 {tphase+t_hold0+rise} 1
+                          {tphase+t_hold1} 1 {tphase+t_hold1+rise} 0)
BCLEAR  clear 0 V = v(vdd)*v(clear_unit)
BSTEP   step  0 V = v(vdd)*v(step_unit)
BHIGH   high  0 V = v(vdd)
* strobe: high from mid-clock to the clock's end, as the sequencer's, at
* tsetup + (k + 0.5) tclk of each phase
VSTRU   strobe_unit 0 pulse(0 1 {0.5*tclk} {rise} {rise} {0.5*tclk-rise} {tclk})
VSTRG   strobe_gate 0 pwl(0 0 {tsetup+20n} 0 {tsetup+20n+rise} 1
+                          {tphase-tclk+20n} 1 {tphase-tclk+20n+rise} 0
+                          {tphase+tsetup+20n} 0 {tphase+tsetup+20n+rise} 1
+                          {tstop-tclk+20n} 1 {tstop-tclk+20n+rise} 0)
BSTROBE strobe 0 V = v(vdd)*v(strobe_unit)*v(strobe_gate)

* ------------------------------------------------------------ array top drive
* preset to the VTH capacitor node; then after strobe k, in the comparator's
* reset half, the integrator moves the top by search / 2^k (top-referred,
* through 10 fF against about 1.16 pF), down when OUT is high
BPRESET preset_level 0 V = v(xvth.vth_top)
SPRESET preset_level vtop hold_unit 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
.param drive_step = {search*1.16p/10f}
.param twindow    = {0.3*tclk}
BSEARCH 0 drive I = 1p*{drive_step}/{twindow}*(v(out) > 0.5*v(vdd) ? -1 : 1)
+   * pow(0.5, floor((time - {tsetup} - floor(time/{tphase})*{tphase})/{tclk}))
+   * (time - floor(time/{tphase})*{tphase} > {tsetup}
+      && time - floor(time/{tphase})*{tphase} < {tphase - tclk}
+      && time - {tclk}*floor(time/{tclk}) > 0.55*{tclk}
+      && time - {tclk}*floor(time/{tclk}) < 0.55*{tclk} + {twindow} ? 1 : 0)
CDRIVE  drive 0 1p
RDRIVE  drive 0 1e12
CRAMP   drive vtop 10f

* ------------------------------------------------------------ blocks
* columns clamped, no auto-zero, no group select; averaging gates closed
VCOLA   cola  0 0
VCOLB   colb  0 0
VOTHER  other 0 0.8
XCORE cola colb high 0 0 0 clear high 0 0 0 0 step step step step step vtop vrefh vrefl vdd 0 core
XMUX  vtop other step 0 cmp_in vdd 0 inmux
XVTH  ramp vth clear step vrefh vrefl vdd 0 vth
XCMP  cmp_in vth strobe out vdd 0 cmp
VSINK ramp 0 1.2
CWM   cmp_in 0 5f
CWT   vth    0 5f

* the threshold is a fraction of a millivolt: at the default reltol it read
* 0.5 to 1.9 mV off, at 1e-4 1.2 mV off at tt (against 1e-5)
.option reltol=1e-5

.control
set num_threads=1
save v(vtop) v(xvth.vth_top) v(out) v(vdd)
tran 1n $&tstop
rusage time
linearize v(vtop) v(xvth.vth_top) v(out) v(vdd)
let step_s = 1n
let difference = v(vtop) - v(xvth.vth_top)
* the last strobe of a phase is at tsetup + (strobes - 0.5) tclk; a search
* that ends near the edge of its range has run off it and gives no figure
let last_0 = tsetup + (strobes - 0.5)*tclk
let last_1 = tphase + last_0
let threshold_mv      = 1000*difference[(last_0 - 1n)/step_s]
let threshold_high_mv = 1000*difference[(last_1 - 1n)/step_s]
let threshold_shift_mv = threshold_high_mv - threshold_mv
let resolution_mv = 1000*search*exp((1 - strobes)*ln(2))
let low_edge_mv  = 1000*difference[(tsetup + 0.5*tclk - 1n)/step_s]
let high_edge_mv = 1000*difference[(tphase + tsetup + 0.5*tclk - 1n)/step_s]
let range_mv = 1000*2*search
if abs(threshold_mv - low_edge_mv) > 0.9*range_mv
  echo "threshold: search ran off its range at the corner's supply"
  quit 1
end
if abs(threshold_high_mv - high_edge_mv) > 0.9*range_mv
  echo "threshold: search ran off its range at the raised supply"
  quit 1
end
echo "supply_v = $&supply_volts"
echo "threshold_mv = $&threshold_mv"
echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_shift_mv = $&threshold_shift_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
