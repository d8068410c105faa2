* -----------------------------------------------------------------------------
* fixture.spice -- column bench fixture: logic, references, bias, clock
* -----------------------------------------------------------------------------
* Included by the column-level decks after they set tclk, tstrip, treset,
* tstart, tstop and tclockstop. The deck drives node supply with its own source; the
* fixture feeds VDD from it through the supply's impedance.

* ------------------------------------------------------------ logic models
.model seq_logic    d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/mbaquad_cosim.vvp"] delay=0.3n
.model logic_input  adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model logic_output dac_bridge  out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p input_load=1f

.include $ROOT/column/mbaquad.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/data/trim.spice

* ------------------------------------------------------------ supplies
RSUPPLY   supply     vdd    1
VREFHIGH  refhigh    0      1.2
RREFHIGH  refhigh    vrefh  10
VREFLOW   reflow     0      0.4
RREFLOW   reflow     vrefl  10
VBIAS     biassource 0      {vdd}

* ------------------------------------------------------------ sink bias
* The bench's bias current, gated by the ramp enable.
BBIAS  biassource ibias I = {ibias}*0.5*(1+tanh((v(ramp_on)-0.5*{vdd})/0.05))
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM0 trim0 0 {vdd*trim_bit0}

* ------------------------------------------------------------ clock and control
* The clock stops low at tclockstop; a deck that runs throughout sets it
* beyond its end.
VCLOCK  clockfree   0 pulse(0 {vdd} 0 1n 1n {0.5*tclk-1n} {tclk})
BCLOCK  clocksource 0 V = v(clockfree)*(time < {tclockstop} ? 1 : 0)
RCLOCK  clocksource clock 50
CCLOCK  clock   0 20f
VRESET  reset_n 0 pwl(0 0 {treset} 0 {treset+1n} {vdd})
VSTART  start   0 {vdd}

* ------------------------------------------------------------ column
XCOLUMN vdd 0 vrefh vrefl clock reset_n start ibias trim2 trim1 trim0 ramp_on
+       pd00 pd01 pd02 pd03 pd10 pd11 pd12 pd13 mbaquad
