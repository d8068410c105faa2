model threshold bench -- comparator threshold at the corner's supply
* ---------------------------------------------------------------------------
* model_threshold.sp -- comparator threshold for the column model
* ---------------------------------------------------------------------------
* The first phase of the threshold bench: one core with all five SAR bits
* high, the selector, vth and the comparator as in the column. The array top
* and VTH are reset, C_K steps, a bench switch presets the top to the VTH
* capacitor node, and a halving search over nine strobes moves the top down
* after each strobe that read it above VTH and up otherwise. The threshold
* is the top minus the VTH capacitor node 1 ns before the last strobe.
* The model bench supplies the corner and the cells.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------ timing
.param tclk     = 100n
.param strobes  = 9
.param tsetup   = 400n
.param tstop    = {tsetup + strobes*tclk + tclk}
.param search   = 16m
.param rise     = 0.2n
.csparam tclk    = {tclk}
.csparam strobes = {strobes}
.csparam search  = {search}
.csparam tsetup  = {tsetup}
.csparam tstop   = {tstop}

* ------------------------------------------------------------ supplies
VSUPPLY vdd     0 {vdd}
VREFHI  refhigh 0 1.2
RREFHI  refhigh vrefh 10
VREFLO  reflow  0 0.4
RREFLO  reflow  vrefl 10

* ------------------------------------------------------------ controls
* TRST and PRE clear the array top and VTH, STEP and the bits rise
* together, the preset switch holds the top from 250 ns to 350 ns; the
* strobe is high from mid-clock to the clock's end after tsetup.
VCLEAR  clear  0 pwl(0 {vdd} 100n {vdd} {100n+rise} 0)
VSTEP   step   0 pwl(0 0 200n 0 {200n+rise} {vdd})
VHOLD   hold_unit 0 pwl(0 0 250n 0 {250n+rise} 1 350n 1 {350n+rise} 0)
VHIGH   high   0 {vdd}
VSTRU   strobe_unit 0 pulse(0 1 {0.5*tclk} {rise} {rise} {0.5*tclk-rise} {tclk})
VSTRG   strobe_gate 0 pwl(0 0 {tsetup+20n} 0 {tsetup+20n+rise} 1)
BSTROBE strobe 0 V = {vdd}*v(strobe_unit)*v(strobe_gate)

* ------------------------------------------------------------ array top drive
* preset to the VTH capacitor node; after strobe k, in the comparator's
* reset half, the integrator moves the top by search / 2^k (top-referred,
* through 10 fF against about 1.16 pF), down when OUT is high
BPRESET preset_level 0 V = v(xvth.vth_top)
SPRESET preset_level vtop hold_unit 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
.param drive_step = {search*1.16p/10f}
.param twindow    = {0.3*tclk}
BSEARCH 0 drive I = 1p*{drive_step}/{twindow}*(v(out) > 0.5*{vdd} ? -1 : 1)
+   * pow(0.5, floor((time - {tsetup})/{tclk}))
+   * (time > {tsetup} && time < {tstop - tclk}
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

* the threshold is a fraction of a millivolt, read through the solver's
* error at the default reltol
.option reltol=1e-5

.control
set num_threads=1
save v(vtop) v(xvth.vth_top) v(out)
tran 1n $&tstop
linearize v(vtop) v(xvth.vth_top)
let step_s = 1n
let difference = v(vtop) - v(xvth.vth_top)
* a search that ends near the edge of its range has run off it
let last = tsetup + (strobes - 0.5)*tclk
let threshold_mv = 1000*difference[(last - 1n)/step_s]
let first_mv     = 1000*difference[(tsetup + 0.5*tclk - 1n)/step_s]
let range_mv     = 1000*2*search
if abs(threshold_mv - first_mv) > 0.9*range_mv
  echo "threshold: search ran off its range"
  quit 1
end
echo "threshold_mv = $&threshold_mv"
rusage time
.endc
.end
