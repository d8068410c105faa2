mbaquad idle bench: supply and reference current with the clock stopped
* -----------------------------------------------------------------------------
* idle.sp -- column current with the clock stopped, from a transient
* -----------------------------------------------------------------------------
* One strip converts, then the clock stops low at the start of the next
* strip. The current is averaged over the last microsecond of a 3 us wait;
* a failed operating point would leave latches undefined, so the idle state
* is reached by running, never by .op.

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tstrip = {54*tclk}
.param treset = 125n
.param tstart = 200n
.param tclockstop = {tstart + tstrip + 0.6*tclk}
.param tstop  = {tclockstop + 3u}
.csparam tstop = {tstop}
.csparam supply_volts = {vdd}

* ------------------------------------------------------------ fixture
VSUPPLY supply 0 {vdd}
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------ light
XPD00 pd00 0 photodiode
XPD01 pd01 0 photodiode
XPD02 pd02 0 photodiode
XPD03 pd03 0 photodiode
XPD10 pd10 0 photodiode
XPD11 pd11 0 photodiode
XPD12 pd12 0 photodiode
XPD13 pd13 0 photodiode

.control
set num_threads=1
save i(vsupply) i(vrefhigh) i(vreflow) i(vbias)
tran 5n $&tstop
let current_from = tstop - 1u
let current_to   = tstop
rusage time
.endc
.include $ROOT/benches/current.spice
.end
