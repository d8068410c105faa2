measure known answer: fixed currents through the energy and current lines
* -----------------------------------------------------------------------------
* measure_known.sp -- known currents through the shared measure lines
* -----------------------------------------------------------------------------
* Inside the 1 us window the supply gives 2 uA, VREFH 1 uA, VREFL 1 uA and
* the bias 0.5 uA; outside it they give four times as much, so a window
* read at the wrong place shows. Expected: energy_pj = (1.8 x 2 + 1.2 x 1
* + 0.4 x 1) / 2 = 2.6, bias_energy_pj = 1.8 x 0.5 / 2 = 0.45,
* current_na = 4000, bias_current_na = 500.

.csparam supply_volts = 1.8

VSUPPLY  vdd   0 1.8
VREFHIGH vrefh 0 1.2
VREFLOW  vrefl 0 0.4
VBIAS    vbias 0 1.8
ISUPPLY  vdd   0 pwl(0 8u 1u 8u 1.001u 2u   2u 2u   2.001u 8u 3u 8u)
IREFHIGH vrefh 0 pwl(0 4u 1u 4u 1.001u 1u   2u 1u   2.001u 4u 3u 4u)
IREFLOW  vrefl 0 pwl(0 4u 1u 4u 1.001u 1u   2u 1u   2.001u 4u 3u 4u)
IBIAS    vbias 0 pwl(0 2u 1u 2u 1.001u 0.5u 2u 0.5u 2.001u 2u 3u 2u)

.control
set num_threads=1
tran 1n 3u
let energy_from  = 1.0005u
let energy_to    = 2.0005u
let current_from = 1.0005u
let current_to   = 2.0005u
.endc
.include $ROOT/benches/energy.spice
.include $ROOT/benches/current.spice
.end
