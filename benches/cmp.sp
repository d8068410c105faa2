cmp bench -- decision time at 0.5 mV and offset
* ---------------------------------------------------------------------------
* cmp.sp -- comparator decision time and input offset
* ---------------------------------------------------------------------------
* Strobes 1..8 alternate +0.5 mV and -0.5 mV so every one flips OUT; from
* 1.2 us the difference ramps from -20 mV to +20 mV over 50 strobes (0.8 mV
* a strobe) and the first OUT rise gives the offset.

.param vcm   = 0.78
.param step  = 0.5m
.param ramp0 = 1.2u
.param rampt = 5u

* ------------------------------------------------------------ supply and clock
VDD vdd 0 {vdd}
VCLK clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clock_source clock 1k

* ------------------------------------------------------------ inputs
* array-like 1.1 pF tops behind 10 kohm, each reaching the comparator
* through a selector as in the column, so kick-back lands on both alike
VINN inn_source 0 {vcm}
VINP inp_source 0 PWL(0 {vcm+step} 99n {vcm+step} 101n {vcm-step}
+ 199n {vcm-step} 201n {vcm+step} 299n {vcm+step} 301n {vcm-step}
+ 399n {vcm-step} 401n {vcm+step} 499n {vcm+step} 501n {vcm-step}
+ 599n {vcm-step} 601n {vcm+step} 699n {vcm+step} 701n {vcm-step}
+ 799n {vcm-step} 801n {vcm-0.02} {ramp0} {vcm-0.02} {ramp0+rampt} {vcm+0.02})
RINP inp_source inp 10k
RINN inn_source inn 10k
CINP inp 0 1.1p
CINN inn 0 1.1p
VOTHER other 0 0.3
VSEL select_source 0 PWL(0 0 20n 0 21n {vdd})
RSEL select_source select 1k
XMUXP inp other select 0 cmp_p vdd 0 inmux
XMUXN inn other select 0 cmp_n vdd 0 inmux

XDUT cmp_p cmp_n clock out vdd 0 cmp
COUT out 0 5f

.control
set num_threads=1
save v(vdd) v(clock) v(out) v(inp) v(inn) i(VDD)
tran 0.1n 6.3u
let half = v(vdd)[1] / 2
let ramp0 = 1.2u
let rampt = 5u
* decision: strobe rise to OUT at half supply, strobes at 250 ns and 350 ns
meas tran t_rise trig v(clock) val=$&half rise=1 td=240n targ v(out) val=$&half rise=1 td=240n
meas tran t_fall trig v(clock) val=$&half rise=1 td=340n targ v(out) val=$&half fall=1 td=340n
meas tran t_flip when v(out)=$&half rise=1 from=1.2u
meas tran q_vdd integ i(VDD) from=100n to=900n
let decision_ns = max(t_rise, t_fall) * 1e9
* the deciding strobe is the last clock rise before the flip
let strobe = floor((t_flip - 50n) / 100n) * 100n + 50n
let offset_mv = (-0.02 + 0.04 * (strobe - ramp0) / rampt) * 1000
let energy_fj = -q_vdd * 2 * half / 8 * 1e15
echo "decision_ns = $&decision_ns"
echo "offset_mv = $&offset_mv"
echo "energy_per_decision_fj = $&energy_fj"
.endc
.end
