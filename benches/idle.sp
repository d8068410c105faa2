mbaquad idle bench: over-range strip, then the clock stopped
* -----------------------------------------------------------------------------
* idle.sp -- over-range codes and current with the clock stopped
* -----------------------------------------------------------------------------
* One strip converts with a target column difference of 0.46 V on every
* pixel, above full scale (about 0.39 V), lit inside its own first clock.
* The clock then stops low at the start of the next strip, and the current
* is averaged over the last microsecond of a 3 us wait. A failed operating
* point would leave latches undefined, so the idle state is reached by
* running, never by .op.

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
XPD00 pd00 0 photodiode d0=0.46
XPD01 pd01 0 photodiode d0=0.46
XPD02 pd02 0 photodiode d0=0.46
XPD03 pd03 0 photodiode d0=0.46
XPD10 pd10 0 photodiode d0=0.46
XPD11 pd11 0 photodiode d0=0.46
XPD12 pd12 0 photodiode d0=0.46
XPD13 pd13 0 photodiode d0=0.46

.control
set num_threads=1
save i(vsupply) i(vrefhigh) i(vreflow) i(vbias)
+ v(pd00) v(pd01) v(pd02) v(pd03) v(pd10) v(pd11) v(pd12) v(pd13)
+ v(xcolumn.auto_zero) v(xcolumn.select_row0) v(xcolumn.select_row1)
+ v(xcolumn.col0) v(xcolumn.col1) v(xcolumn.col2) v(xcolumn.col3)
tran 5n $&tstop
let current_from = tstop - 1u
let current_to   = tstop
rusage time
.endc
.include $ROOT/benches/current.spice
.include $ROOT/benches/record.spice
.end
