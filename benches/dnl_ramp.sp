dnl ramp bench -- threshold start and drop at each single-slope strobe
* ---------------------------------------------------------------------------
* dnl_ramp.sp -- VTH ramp of one conversion for the DNL bench
* ---------------------------------------------------------------------------
* vth, the sink with the corner's trim and gated bias, and the comparator
* held in reset, through two conversions laid out as a strip's left and
* right ones. Clocks are 100 ns from 0. The first ramp (100 ns to 950 ns,
* as the left conversion's) sets the sink's held bias. The second
* conversion's step rises at 1050 ns after a clock of precharge, and its
* ramp starts at 1500 ns, the falling edge of conversion clock 4 and 550 ns
* after the first ramp ended, as the right conversion's. VTH is read 1 ns
* before the strobes of conversion clocks 0 and 4 to 12, so the drops carry
* the sample's sink and capacitor mismatch.
* The dnl bench supplies the corner, the mismatch and the cells.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/data/trim.spice

* ------------------------------------------------------------ supplies
VDD   vdd_source   0 {vdd}
VREFH vrefh_source 0 1.2
VREFL vrefl_source 0 0.4
RVDD  vdd_source   vdd   1
RREFH vrefh_source vrefh 10
RREFL vrefl_source vrefl 10

* ------------------------------------------------------------ controls
* logic edges of 0.2 ns, as the column's bridges
.param e = 0.2n
VPRE  pre  0 pwl(0 0 50n 0 {50n+e} {vdd} 1050n {vdd} {1050n+e} 0)
VSTEP step 0 pwl(0 0 100n 0 {100n+e} {vdd} 950n {vdd} {950n+e} 0 1050n 0 {1050n+e} {vdd})
VEN   en   0 pwl(0 0 100n 0 {100n+e} {vdd} 950n {vdd} {950n+e} 0 1500n 0 {1500n+e} {vdd})
BRRST rrst 0 V = {vdd} - v(en)

* ------------------------------------------------------------ sink bias and trim
VBIAS  biassource 0 {vdd}
BBIAS  biassource ibias I = {ibias}*0.5*(1+tanh((v(en)-0.5*{vdd})/0.05))
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM0 trim0 0 {vdd*trim_bit0}

* ------------------------------------------------------------ blocks
* wire estimates as in the column; the comparator's other input at a
* mid-window level. Its strobe stays low: strobing it once in this deck
* moved the start level by 2 mV and the drops by under 20 uV.
XVTH  ramp vth pre step vrefh vrefl vdd 0 vth
XSINK ibias ramp en rrst trim2 trim1 trim0 vrefh vdd 0 sink
XCMP  cmp_in vth 0 cmp_out vdd 0 cmp
VTOP  cmp_in  0 0.6
CWT   vth     0 5f
CWR   ramp    0 10f
CCMP  cmp_out 0 5f

* the drops are read to about 10 uV (1e-5 and a 1 ns step moved them
* by under 10 uV)
.option reltol=1e-4

.control
set num_threads=1
save v(xvth.vth_top)
tran 5n 2300n
let c = 0
repeat 13
  let t = 1099n + c*100n
  meas tran level find v(xvth.vth_top) at=$&t
  echo "vth_later_$&c = $&level"
  let c = c + 1
end
rusage time
.endc
.end
