mbaquad range bench: dark and over-range strips
* -----------------------------------------------------------------------------
* range.sp -- code range ends of the whole column
* -----------------------------------------------------------------------------

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tstrip = {54*tclk}
.param treset = 125n
.param tstart = 200n
.param strips = 2
.param tstop  = {tstart + strips*tstrip + 2*tclk}
.param tclockstop = {2*tstop}
.csparam tstop = {tstop}

* ------------------------------------------------------------ fixture
VSUPPLY supply 0 {vdd}
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------ light
* Strip 0 is dark, strip 1 is 0.46 V on every pixel, above full scale
* (about 0.39 V at the column).
XPD00 pd00 0 photodiode d1=0.46
XPD01 pd01 0 photodiode d1=0.46
XPD02 pd02 0 photodiode d1=0.46
XPD03 pd03 0 photodiode d1=0.46
XPD10 pd10 0 photodiode d1=0.46
XPD11 pd11 0 photodiode d1=0.46
XPD12 pd12 0 photodiode d1=0.46
XPD13 pd13 0 photodiode d1=0.46

.control
set num_threads=1
save v(pd00) v(pd01) v(pd02) v(pd03) v(pd10) v(pd11) v(pd12) v(pd13) v(xcolumn.auto_zero) v(xcolumn.select_row0) v(xcolumn.select_row1)
tran 5n $&tstop

* ---------------------------------------------------------- sampling record
let auto_zero   = v(xcolumn.auto_zero)
let select_row0 = v(xcolumn.select_row0)
let select_row1 = v(xcolumn.select_row1)
let pd00 = v(pd00)
let pd01 = v(pd01)
let pd02 = v(pd02)
let pd03 = v(pd03)
let pd10 = v(pd10)
let pd11 = v(pd11)
let pd12 = v(pd12)
let pd13 = v(pd13)
set wr_singlescale
set wr_vecnames
wrdata column.data auto_zero select_row0 select_row1 pd00 pd01 pd02 pd03 pd10 pd11 pd12 pd13
rusage time
.endc
.end
