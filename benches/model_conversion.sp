model conversion bench -- array weights, selector sharing, threshold and ramps
* ---------------------------------------------------------------------------
* model_conversion.sp -- conversion path of one quadrant for the column model
* ---------------------------------------------------------------------------
* One core (columns clamped, groups joined), the selector, vth, the sink
* with the corner's trim and bias gating, and the comparator strobed as in
* the column, through two conversions laid out as the strip's left and
* right ones. Nothing closes a loop: the bits follow a fixed plan.
*
* Clocks are 100 ns from 0. The top is reset in clock 0 and B4 rises at
* 200 ns; the top then waits 15 clocks with the selector open (droop). The
* selector closes with the threshold step at 1900 ns (sharing at about 16
* SAR steps); in conversion clocks 0 to 3 (from 2000 ns) B3 to B0 rise one
* by one and B4 falls in clock 4 (bit weights, read 1 ns before each
* strobe). The first ramp runs from the falling edge of clock 4 to the
* code clock. At 3300 ns the selector opens with the precharge and all
* bits rise; it closes again at 3400 ns (sharing at about 31 steps) for a
* second conversion from 3500 ns with the second ramp, in which B4 falls
* (clock 0), B3 and B2 fall (clock 1) and B4 rises again from about 3
* steps (clock 2): B4's step at a lower level gives the top capacitance's
* change with its voltage.
* The model bench supplies the corner and the cells.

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
* Logic edges of 0.2 ns, as the column's bridges. Every control is low at
* the operating point and reaches its plan in the first 0.2 ns, as the
* bridges' outputs in the column: the sink's held bias then floats at its
* leakage level (0.60 V at tt, 0.19 V at ff_hot), and so does the strip's.
.param e = 0.2n
VTRST trst_plan 0 pwl(0 {vdd} 100n {vdd} {100n+e} 0)
VAVG  avg_plan  0 {vdd}
VPRE  pre_plan  0 pwl(0 {vdd} 1900n {vdd} {1900n+e} 0 3300n 0 {3300n+e} {vdd} 3400n {vdd} {3400n+e} 0)
VSTEP step_plan 0 pwl(0 0 1900n 0 {1900n+e} {vdd} 3300n {vdd} {3300n+e} 0 3400n 0 {3400n+e} {vdd}
+                4800n {vdd} {4800n+e} 0)
VSELL sell_plan 0 pwl(0 0 1900n 0 {1900n+e} {vdd} 3300n {vdd} {3300n+e} 0 3400n 0 {3400n+e} {vdd}
+                4800n {vdd} {4800n+e} 0)
VB4   b4_plan   0 pwl(0 0 200n 0 {200n+e} {vdd} 2400n {vdd} {2400n+e} 0 3300n 0 {3300n+e} {vdd}
+                3500n {vdd} {3500n+e} 0 3700n 0 {3700n+e} {vdd})
VB3   b3_plan   0 pwl(0 0 2000n 0 {2000n+e} {vdd} 3600n {vdd} {3600n+e} 0)
VB2   b2_plan   0 pwl(0 0 2100n 0 {2100n+e} {vdd} 3600n {vdd} {3600n+e} 0)
VB1   b1_plan   0 pwl(0 0 2200n 0 {2200n+e} {vdd})
VB0   b0_plan   0 pwl(0 0 2300n 0 {2300n+e} {vdd})
VEN   en_plan   0 pwl(0 0 2450n 0 {2450n+e} {vdd} 3300n {vdd} {3300n+e} 0 3950n 0 {3950n+e} {vdd}
+                4800n {vdd} {4800n+e} 0)
BRRST rrst_plan 0 V = {vdd} - v(en_plan)

* strobe: high from mid-clock to the clock's end in conversion clocks 0 to 12
VSTRU strobe_unit 0 pulse(0 1 {50n} {e} {e} {50n-e} {100n})
VSTRG strobe_gate 0 pwl(0 0 2010n 0 {2010n+e} 1 3310n 1 {3310n+e} 0 3510n 0 {3510n+e} 1
+                      4810n 1 {4810n+e} 0)
BSTRB strobe_plan 0 V = {vdd}*v(strobe_unit)*v(strobe_gate)

* power-up from low
VPOWER power 0 pwl(0 1 1p 1 201p 0)
BUP_trst   trst   0 V = (1 - v(power))*v(trst_plan)
BUP_avg    avg    0 V = (1 - v(power))*v(avg_plan)
BUP_pre    pre    0 V = (1 - v(power))*v(pre_plan)
BUP_step   step   0 V = (1 - v(power))*v(step_plan)
BUP_sell   sell   0 V = (1 - v(power))*v(sell_plan)
BUP_b4     b4     0 V = (1 - v(power))*v(b4_plan)
BUP_b3     b3     0 V = (1 - v(power))*v(b3_plan)
BUP_b2     b2     0 V = (1 - v(power))*v(b2_plan)
BUP_b1     b1     0 V = (1 - v(power))*v(b1_plan)
BUP_b0     b0     0 V = (1 - v(power))*v(b0_plan)
BUP_en     en     0 V = (1 - v(power))*v(en_plan)
BUP_rrst   rrst   0 V = (1 - v(power))*v(rrst_plan)
BUP_strobe strobe 0 V = (1 - v(power))*v(strobe_plan)

* ------------------------------------------------------------ sink bias and trim
VBIAS  biassource 0 {vdd}
BBIAS  biassource ibias I = {ibias}*0.5*(1+tanh((v(en)-0.5*{vdd})/0.05))
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM0 trim0 0 {vdd*trim_bit0}

* ------------------------------------------------------------ blocks
* wire estimates as in the column
XCORE column_a column_b vdd 0 0 0 trst avg 0 0 0 0 b4 b3 b2 b1 b0 vtop vrefh vrefl vdd 0 core
XMUX  vtop 0 sell 0 cmp_in vdd 0 inmux
XVTH  ramp vth pre step vrefh vrefl vdd 0 vth
XSINK ibias ramp en rrst trim2 trim1 trim0 vrefh vdd 0 sink
XCMP  cmp_in vth strobe cmp_out vdd 0 cmp
CWM   cmp_in 0 5f
CWT   vth    0 5f
CWR   ramp   0 10f
CCMP  cmp_out 0 5f

* The threshold takes a millivolt of switch charge at its release, which
* the solver resolves only at a tight tolerance (0.9 mV off at the default).
.option reltol=1e-5

.control
set num_threads=1
save v(vtop) v(xvth.vth_top)
tran 2n 4900n

* ---------------------------------------------------------- array top
meas tran droop_from  find v(vtop) at=300n
meas tran droop_to    find v(vtop) at=1800n
meas tran share_open  find v(vtop) at=1899n
meas tran share_shut  find v(vtop) at=1999n
meas tran bit_start   find v(vtop) at=1999n
meas tran bit3_on     find v(vtop) at=2049n
meas tran bit2_on     find v(vtop) at=2149n
meas tran bit1_on     find v(vtop) at=2249n
meas tran bit0_on     find v(vtop) at=2349n
meas tran bit4_off    find v(vtop) at=2449n
meas tran share2_open find v(vtop) at=3399n
meas tran share2_shut find v(vtop) at=3499n
meas tran low4_from   find v(vtop) at=3649n
meas tran low4_to     find v(vtop) at=3749n
echo "droop_from = $&droop_from"
echo "droop_to = $&droop_to"
echo "share_open_1 = $&share_open"
echo "share_shut_1 = $&share_shut"
echo "share_open_2 = $&share2_open"
echo "share_shut_2 = $&share2_shut"
echo "bit_start = $&bit_start"
echo "bit3_on = $&bit3_on"
echo "bit2_on = $&bit2_on"
echo "bit1_on = $&bit1_on"
echo "bit0_on = $&bit0_on"
echo "bit4_off = $&bit4_off"
echo "low4_from = $&low4_from"
echo "low4_to = $&low4_to"

* ---------------------------------------------------------- threshold
* VTH 1 ns before each strobe of both conversions (c = 0 to 12)
let c = 0
repeat 13
  let t1 = 2049n + c*100n
  let t2 = 3549n + c*100n
  meas tran first  find v(xvth.vth_top) at=$&t1
  meas tran later find v(xvth.vth_top) at=$&t2
  echo "vth_first_$&c = $&first"
  echo "vth_later_$&c = $&later"
  let c = c + 1
end
rusage time
.endc
.end
