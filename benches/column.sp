mbaquad column bench: fit and main strips
* -----------------------------------------------------------------------------
* column.sp -- whole column at transistor level, three strips
* -----------------------------------------------------------------------------

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tstrip = {54*tclk}
.param treset = 125n
.param tstart = 200n
.param strips = 3
.param tstop  = {tstart + strips*tstrip + 2*tclk}
.param tclockstop = {2*tstop}
.csparam tstart = {tstart}
.csparam tstrip = {tstrip}
.csparam tstop  = {tstop}
.csparam supply_volts = {vdd}

* ------------------------------------------------------------ fixture
VSUPPLY supply 0 {vdd}
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------ light
* Target column differences V2 - V1 in volts: the 0.06 V and 0.34 V fit
* strips and the main pattern. The dark strip runs in the ripple bench and
* the over-range strip in the idle bench, so the mismatch samples carry only
* the strips the fit needs.
XPD00 pd00 0 photodiode d0=0.06 d1=0.34 d2=0.02
XPD01 pd01 0 photodiode d0=0.06 d1=0.34 d2=0.20
XPD02 pd02 0 photodiode d0=0.06 d1=0.34 d2=0.28
XPD03 pd03 0 photodiode d0=0.06 d1=0.34 d2=0.36
XPD10 pd10 0 photodiode d0=0.06 d1=0.34 d2=0.08
XPD11 pd11 0 photodiode d0=0.06 d1=0.34 d2=0.14
XPD12 pd12 0 photodiode d0=0.06 d1=0.34 d2=0.22
XPD13 pd13 0 photodiode d0=0.06 d1=0.34 d2=0.34

.control
set num_threads=1
save v(pd00) v(pd01) v(pd02) v(pd03) v(pd10) v(pd11) v(pd12) v(pd13) v(xcolumn.auto_zero) v(xcolumn.select_row0) v(xcolumn.select_row1) v(xcolumn.col0) v(xcolumn.col1) v(xcolumn.col2) v(xcolumn.col3) i(vsupply) i(vrefhigh) i(vreflow) i(vbias)
tran 5n $&tstop

* ---------------------------------------------------------- energy, main strip
let energy_from = tstart + 2*tstrip
let energy_to   = tstart + 3*tstrip

rusage time
.endc
.include $ROOT/benches/energy.spice
.include $ROOT/benches/record.spice
.end
