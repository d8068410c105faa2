mbaquad ripple bench: clean and rippled main strips in one transient
* -----------------------------------------------------------------------------
* ripple.sp -- supply ripple at the clock rate against clean codes
* -----------------------------------------------------------------------------
* Strip 0 is dark and strip 1 the clean main pattern, both at the corner's
* supply. The ripple starts with strip 2, whose row resets start the
* integration of strip 3; strip 2 itself integrated clean and is not read.
* Each rippled case is one strip whose integration-start reset (the strip
* before) already ran under ripple:
*   strip 3  aligned  edges on the clock edges, one with each strobe
*   strip 4  quarter  edges a quarter clock (25 ns) off the clock edges
*   strip 5  strobe   falling edge about 2 ns after each strobe
* The phase moves at the strip's first clock edge, so the case's reset
* level was set under the previous case's phase: a worst case for the
* double sampling.

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tstrip = {54*tclk}
.param treset = 125n
.param tstart = 200n
.param strips = 6
.param tstop  = {tstart + strips*tstrip + tclk}
.param tclockstop = {2*tstop}
.csparam tstart = {tstart}
.csparam tstrip = {tstrip}
.csparam tstop  = {tstop}

* ------------------------------------------------------------ rippled supply
* 50 mV peak to peak, square at the clock rate with 1 ns edges (tanh of a
* sine), centred so that it stays inside 1.62 to 1.98 V at every corner.
* The strobe rises about 1 ns after the clock's falling edge (bridges and
* logic delay), so a 3 ns shift puts the ripple's edge 2 ns after it.
.param ripple_on = {tstart + 2*tstrip}
.param quarter   = {tstart + 4*tstrip}
.param strobe    = {tstart + 5*tstrip}
.param centre    = {min(max(vdd, 1.645), 1.955)}
BSUPPLY supply 0 V = {vdd} + (time >= {ripple_on} ?
+   ({centre} - {vdd}) + 0.025*tanh(sin(2*pi*(time
+   - (time >= {strobe} ? 3n : (time >= {quarter} ? 0.25*{tclk} : 0)))/{tclk})/0.0314)
+   : 0)
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------ light
* Main pattern in strips 1 to 5, column differences V2 - V1 in volts.
XPD00 pd00 0 photodiode d1=0.02 d2=0.02 d3=0.02 d4=0.02 d5=0.02
XPD01 pd01 0 photodiode d1=0.20 d2=0.20 d3=0.20 d4=0.20 d5=0.20
XPD02 pd02 0 photodiode d1=0.28 d2=0.28 d3=0.28 d4=0.28 d5=0.28
XPD03 pd03 0 photodiode d1=0.36 d2=0.36 d3=0.36 d4=0.36 d5=0.36
XPD10 pd10 0 photodiode d1=0.08 d2=0.08 d3=0.08 d4=0.08 d5=0.08
XPD11 pd11 0 photodiode d1=0.14 d2=0.14 d3=0.14 d4=0.14 d5=0.14
XPD12 pd12 0 photodiode d1=0.22 d2=0.22 d3=0.22 d4=0.22 d5=0.22
XPD13 pd13 0 photodiode d1=0.34 d2=0.34 d3=0.34 d4=0.34 d5=0.34

* ------------------------------------------------------------ tolerance
* At the default reltol the comparator's decisions near its threshold
* wander over about 1.4 mV (0.45 LSB), so the code move read 1 or 2 LSB
* with the netlist's node order alone; 1e-4 costs about twice the time.
.option reltol=1e-4

.control
set num_threads=1
save v(supply)
* 5 ns steps gave every code of the 2 ns run at ss_cold
tran 5n $&tstop
let clean_from   = tstart + tstrip
let clean_to     = tstart + 2*tstrip
let rippled_from = tstart + 2*tstrip
meas tran clean_average avg v(supply) from=$&clean_from   to=$&clean_to
meas tran rippled_low   min v(supply) from=$&rippled_from to=$&tstop
meas tran rippled_high  max v(supply) from=$&rippled_from to=$&tstop
echo "supply_clean_v = $&clean_average"
echo "supply_low_v = $&rippled_low"
echo "supply_high_v = $&rippled_high"
rusage time
.endc
.end
