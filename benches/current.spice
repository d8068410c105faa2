* -----------------------------------------------------------------------------
* current.spice -- mean current from the supply and both references
* -----------------------------------------------------------------------------
* Included after a deck's own control block. The deck saves i(vsupply),
* i(vrefhigh), i(vreflow) and i(vbias), and lets current_from and
* current_to span the window.

.control
meas tran supply_charge  integ i(vsupply)  from=$&current_from to=$&current_to
meas tran refhigh_charge integ i(vrefhigh) from=$&current_from to=$&current_to
meas tran reflow_charge  integ i(vreflow)  from=$&current_from to=$&current_to
meas tran bias_charge    integ i(vbias)    from=$&current_from to=$&current_to
let window          = current_to - current_from
let current_na      = 1e9*(abs(supply_charge) + abs(refhigh_charge) + abs(reflow_charge))/window
let bias_current_na = 1e9*abs(bias_charge)/window
print current_na bias_current_na
.endc
