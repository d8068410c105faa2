model column bench -- whole column at transistor level, main strip
* -----------------------------------------------------------------------------
* model_column.sp -- the main pattern on the transistor column, one strip
* -----------------------------------------------------------------------------
* The column bench's fixture with a single strip: the main pattern lit
* inside the strip's first clock. The logic prints the codes. Each pixel's
* column difference, the model's input, is read 1 ns ahead of the edges
* that open the auto-zero and the group select, as in the model's cta
* bench: the release itself moves the column by about 1.4 mV.
* The model bench supplies the corner and the cells.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------ timing
.param tclk   = 100n
.param tstrip = {54*tclk}
.param treset = 125n
.param tstart = 200n
.param strips = 1
* the strip's last code is logged at the clock's fall 50 ns before the end
.param tstop  = {tstart + strips*tstrip}
.param tclockstop = {2*tstop}
.csparam tstop  = {tstop}
.csparam tstart = {tstart}
.csparam tclk   = {tclk}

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

* The comparator's decisions in the slope are read through the solver's
* error at the default reltol (strobe kicks 0.4 to 3.1 mV between like
* strobes): the block runs' tolerance.
.option reltol=1e-5

.control
set num_threads=1
save v(xcolumn.col0) v(xcolumn.col1) v(xcolumn.col2) v(xcolumn.col3)
tran 5n $&tstop
rusage time
foreach row 0 1
  let t1 = tstart + (12*$row + 5.5)*tclk - 1n
  let t2 = tstart + (12*$row + 11.5)*tclk - 1n
  foreach column 0 1 2 3
    meas tran first  find v(xcolumn.col$column) at=$&t1
    meas tran second find v(xcolumn.col$column) at=$&t2
    let difference = second - first
    echo "difference$row$column = $&difference"
  end
end
.endc
.end
