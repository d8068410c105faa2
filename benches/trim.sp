trim bench -- single-slope span against one SAR step, all trim codes
* ---------------------------------------------------------------------------
* trim.sp -- ramp span on VTH over eight clocks, every trim code
* ---------------------------------------------------------------------------
* One quadrant array, the threshold, the sink, the selector and the
* comparator (strobe held low) run one transient. The array is set to 30
* units high and B0 then steps it by one SAR step, each given 1 us to settle
* (the averaging gates are slow near 0.76 V at ss_cold). Nine ramps follow,
* each in a 1.4 us window laid out like a conversion: ramp start at 450 ns
* (clock 4 falling), last comparison 800 ns later, reset from 1300 ns.
* The first ramp sets the sink's held bias; windows 1 to 8 take codes 0 to 7.
* The trim search script supplies the corner and the cells.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------ supplies
VDD   vdd_source   0 {vdd}
VREFH vrefh_source 0 1.2
VREFL vrefl_source 0 0.4
RVDD  vdd_source   vdd   1
RREFH vrefh_source vrefh 10
RREFL vrefl_source vrefl 10

* ------------------------------------------------------------ controls
* setup: top reset and VTH precharge in clock 0, step and select at 200 ns,
* B4..B1 high at 200 ns, B0 high at 1200 ns; windows start at 500 ns
VTRST trst_source  0 PWL(0 {vdd} 99n {vdd} 100n 0)
VPRE  pre_source   0 PWL(0 {vdd} 199n {vdd} 200n 0)
VSTEP step_source  0 PWL(0 0 199n 0 200n {vdd})
VSELL sell_source  0 PWL(0 0 199n 0 200n {vdd})
VBHI  bits_source  0 PWL(0 0 199n 0 200n {vdd})
VB0   b0_source    0 PWL(0 0 1199n 0 1200n {vdd})
VEN   en_source    0 PULSE(0 {vdd} 950n 1n 1n 849n 1400n)
VRRST rrst_source  0 PULSE({vdd} 0 950n 1n 1n 849n 1400n)
VT0   trim0_source 0 PULSE(0 {vdd} 3300n 1n 1n 1399n 2800n)
VT1   trim1_source 0 PULSE(0 {vdd} 4700n 1n 1n 2799n 5600n)
VT2   trim2_source 0 PULSE(0 {vdd} 7500n 1n 1n 5599n 11200n)
RTRST trst_source  trst  1k
RPRE  pre_source   pre   1k
RSTEP step_source  step  1k
RSELL sell_source  sell  1k
RBHI  bits_source  bits  1k
RB0   b0_source    b0    1k
REN   en_source    en    1k
RRRST rrst_source  rrst  1k
RT0   trim0_source trim0 1k
RT1   trim1_source trim1 1k
RT2   trim2_source trim2 1k

* bench bias, on only during each ramp
IBIAS vdd ibias PULSE(0 1u 950n 1n 1n 849n 1400n)

* ------------------------------------------------------------ blocks
* columns clamped, auto-zero, group selects and offset lines off, groups
* joined
XCORE column_a column_b vdd 0 0 0 trst vdd 0 0 0 0 bits bits bits bits b0 vtop vrefh vrefl vdd 0 core
XMUX  vtop 0 sell 0 cmp_in vdd 0 inmux
XVTH  ramp vth pre step vrefh vrefl vdd 0 vth
XSINK ibias ramp en rrst trim2 trim1 trim0 vrefh vdd 0 sink
XCMP  cmp_in vth 0 cmp_out vdd 0 cmp
CCMP  cmp_out 0 5f

.control
set num_threads=1
save v(vtop) v(vth) v(ramp)
tran 0.5n 13.1u
meas tran vtop_low  find v(vtop) at=1195n
meas tran vtop_high find v(vtop) at=2195n
meas tran vtop_last find v(vtop) at=12995n
meas tran vth_start_0 find v(vth) at=2349n
meas tran vth_end_0   find v(vth) at=3150n
meas tran vth_start_1 find v(vth) at=3749n
meas tran vth_end_1   find v(vth) at=4550n
meas tran vth_start_2 find v(vth) at=5149n
meas tran vth_end_2   find v(vth) at=5950n
meas tran vth_start_3 find v(vth) at=6549n
meas tran vth_end_3   find v(vth) at=7350n
meas tran vth_start_4 find v(vth) at=7949n
meas tran vth_end_4   find v(vth) at=8750n
meas tran vth_start_5 find v(vth) at=9349n
meas tran vth_end_5   find v(vth) at=10150n
meas tran vth_start_6 find v(vth) at=10749n
meas tran vth_end_6   find v(vth) at=11550n
meas tran vth_start_7 find v(vth) at=12149n
meas tran vth_end_7   find v(vth) at=12950n
.endc
.end
