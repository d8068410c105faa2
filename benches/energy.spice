* -----------------------------------------------------------------------------
* energy.spice -- energy per quadrant from the supply and both references
* -----------------------------------------------------------------------------
* Included after a deck's own control block. The deck saves i(vsupply),
* i(vrefhigh), i(vreflow) and i(vbias), sets the csparam supply_volts, and
* lets energy_from and energy_to span one strip (two quadrants).

.control
meas tran supply_charge    integ i(vsupply)  from=$&energy_from to=$&energy_to
meas tran refhigh_charge   integ i(vrefhigh) from=$&energy_from to=$&energy_to
meas tran reflow_charge    integ i(vreflow)  from=$&energy_from to=$&energy_to
meas tran bias_charge      integ i(vbias)    from=$&energy_from to=$&energy_to
let energy_pj      = -1e12*(supply_volts*supply_charge + 1.2*refhigh_charge + 0.4*reflow_charge)/2
let bias_energy_pj = -1e12*supply_volts*bias_charge/2
print energy_pj bias_energy_pj
.endc
