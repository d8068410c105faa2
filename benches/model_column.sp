model column bench -- whole column at transistor level, main strip
* -----------------------------------------------------------------------------
* model_column.sp -- the main pattern on the transistor column, one strip
* -----------------------------------------------------------------------------
* The column bench's fixture with a single strip: the main pattern lit
* inside the strip's first clock. The logic prints the codes; the column
* lines and sampling controls go to model_column.data for the differences
* that the model is given.
* The model bench supplies the corner and the cells.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tstrip = {54*tclk}
.param treset = 125n
.param tstart = 200n
.param strips = 1
.param tstop  = {tstart + strips*tstrip + 2*tclk}
.param tclockstop = {2*tstop}
.csparam tstop = {tstop}

* ------------------------------------------------------------ fixture
VSUPPLY supply 0 {vdd}
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------ light
* target column differences V2 - V1 in volts, rows 0 and 1, columns 0 to 3
XPD00 pd00 0 photodiode d0=0.02
XPD01 pd01 0 photodiode d0=0.20
XPD02 pd02 0 photodiode d0=0.28
XPD03 pd03 0 photodiode d0=0.36
XPD10 pd10 0 photodiode d0=0.08
XPD11 pd11 0 photodiode d0=0.14
XPD12 pd12 0 photodiode d0=0.22
XPD13 pd13 0 photodiode d0=0.34

.control
set num_threads=1
save v(xcolumn.auto_zero) v(xcolumn.select_row0) v(xcolumn.select_row1)
+ v(xcolumn.col0) v(xcolumn.col1) v(xcolumn.col2) v(xcolumn.col3)
tran 5n $&tstop
rusage time
let auto_zero   = v(xcolumn.auto_zero)
let select_row0 = v(xcolumn.select_row0)
let select_row1 = v(xcolumn.select_row1)
let col0 = v(xcolumn.col0)
let col1 = v(xcolumn.col1)
let col2 = v(xcolumn.col2)
let col3 = v(xcolumn.col3)
set wr_singlescale
set wr_vecnames
wrdata model_column.data auto_zero select_row0 select_row1 col0 col1 col2 col3
.endc
.end
