dnl array bench -- SAR bit weights of one quadrant array, selector closed
* ---------------------------------------------------------------------------
* dnl_array.sp -- bit weights of the quadrant array for the DNL bench
* ---------------------------------------------------------------------------
* One core (columns clamped, groups joined), the selector closed on it and
* the comparator held in reset. The top is reset in the first 20 ns and the
* selector closes at 30 ns; then the bottom lines step every 50 ns: B4 up,
* B3 to B0 up one by one, B4 down, B3 and B2 down, and B4 up again from
* about 3 SAR steps, which gives the top capacitance's change with its
* level. The top is read 1 ns before each step, so each bit weight carries
* the sample's unit mismatch.
* The dnl bench supplies the corner, the mismatch and the cells.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------ supplies
VDD   vdd_source   0 {vdd}
VREFH vrefh_source 0 1.2
VREFL vrefl_source 0 0.4
RVDD  vdd_source   vdd   1
RREFH vrefh_source vrefh 10
RREFL vrefl_source vrefl 10

* ------------------------------------------------------------ controls
* logic edges of 0.2 ns, as the column's bridges
.param e = 0.2n
VTRST trst 0 pwl(0 {vdd} 20n {vdd} {20n+e} 0)
VSELL sell 0 pwl(0 0 30n 0 {30n+e} {vdd})
VB4   b4   0 pwl(0 0 50n 0 {50n+e} {vdd} 300n {vdd} {300n+e} 0 400n 0 {400n+e} {vdd})
VB3   b3   0 pwl(0 0 100n 0 {100n+e} {vdd} 350n {vdd} {350n+e} 0)
VB2   b2   0 pwl(0 0 150n 0 {150n+e} {vdd} 350n {vdd} {350n+e} 0)
VB1   b1   0 pwl(0 0 200n 0 {200n+e} {vdd})
VB0   b0   0 pwl(0 0 250n 0 {250n+e} {vdd})

* ------------------------------------------------------------ blocks
* wire estimates as in the column
XCORE column_a column_b vdd 0 0 0 trst vdd 0 0 0 0 b4 b3 b2 b1 b0 vtop vrefh vrefl vdd 0 core
XMUX  vtop 0 sell 0 cmp_in vdd 0 inmux
XCMP  cmp_in vth 0 cmp_out vdd 0 cmp
VVTH  vth     0 0.6
CWM   cmp_in  0 5f
CCMP  cmp_out 0 5f

* the weights are read to about 10 uV (1e-5 and a 0.5 ns step moved
* them by under 5 uV)
.option reltol=1e-4

.control
set num_threads=1
save v(vtop)
tran 2n 450n
meas tran bit_start find v(vtop) at=99n
meas tran bit3_on   find v(vtop) at=149n
meas tran bit2_on   find v(vtop) at=199n
meas tran bit1_on   find v(vtop) at=249n
meas tran bit0_on   find v(vtop) at=299n
meas tran bit4_off  find v(vtop) at=349n
meas tran low4_from find v(vtop) at=399n
meas tran low4_to   find v(vtop) at=449n
echo "bit_start = $&bit_start"
echo "bit3_on = $&bit3_on"
echo "bit2_on = $&bit2_on"
echo "bit1_on = $&bit1_on"
echo "bit0_on = $&bit0_on"
echo "bit4_off = $&bit4_off"
echo "low4_from = $&low4_from"
echo "low4_to = $&low4_to"
rusage time
.endc
.end
