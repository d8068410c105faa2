mbaquad ripple bench: clean and rippled main strips in one transient
* -----------------------------------------------------------------------------
* ripple.sp -- supply ripple at the clock rate against clean codes
* -----------------------------------------------------------------------------
* Strip 0 is dark, strip 1 the clean main pattern. The ripple starts with
* strip 2, whose row resets start the integration of strip 3, so strip 3 is
* the main pattern rippled from its integration on, edges on the clock
* edges. At strip 4 the ripple moves 50 ns, onto the other clock edge.

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tstrip = {54*tclk}
.param treset = 125n
.param tstart = 200n
.param strips = 5
.param tstop  = {tstart + strips*tstrip + 2*tclk}
.param tclockstop = {2*tstop}
.csparam tstop = {tstop}

* ------------------------------------------------------------ rippled supply
* 50 mV peak to peak, square at the clock rate with 1 ns edges (tanh of a
* sine), centred so that it stays inside 1.62 to 1.98 V at every corner.
.param ripple_on    = {tstart + 2*tstrip}
.param ripple_moved = {tstart + 4*tstrip}
.param centre       = {min(max(vdd, 1.645), 1.955)}
BSUPPLY supply 0 V = {vdd} + (time >= {ripple_on} ?
+   ({centre} - {vdd}) + 0.025*tanh(sin(2*pi*(time - (time >= {ripple_moved} ? 0.5*{tclk} : 0))/{tclk})/0.0314)
+   : 0)
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------ light
* Main pattern in strips 1 to 4, column differences V2 - V1 in volts.
XPD00 pd00 0 photodiode d1=0.02 d2=0.02 d3=0.02 d4=0.02
XPD01 pd01 0 photodiode d1=0.20 d2=0.20 d3=0.20 d4=0.20
XPD02 pd02 0 photodiode d1=0.28 d2=0.28 d3=0.28 d4=0.28
XPD03 pd03 0 photodiode d1=0.36 d2=0.36 d3=0.36 d4=0.36
XPD10 pd10 0 photodiode d1=0.08 d2=0.08 d3=0.08 d4=0.08
XPD11 pd11 0 photodiode d1=0.14 d2=0.14 d3=0.14 d4=0.14
XPD12 pd12 0 photodiode d1=0.22 d2=0.22 d3=0.22 d4=0.22
XPD13 pd13 0 photodiode d1=0.34 d2=0.34 d3=0.34 d4=0.34

.control
set num_threads=1
save v(supply)
tran 2n $&tstop
meas tran supply_low  min v(supply) from=1u to=$&tstop
meas tran supply_high max v(supply) from=1u to=$&tstop
rusage time
.endc
.end
