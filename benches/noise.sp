mbaquad noise bench: temporal noise of the CTA transfer at the array top
* ---------------------------------------------------------------------------
* noise.sp -- .noise estimate of the transfer noise, in LSB rms
* ---------------------------------------------------------------------------
* An estimate from .noise of the conducting CTA into its load: ngspice has
* no periodic noise analysis, so the end of a transfer is frozen into an
* operating point. Both CTAs conduct a tail current into the joined array
* top (selects and averaging gates closed). In weak inversion the noise
* charge a CTA leaves on its load, about n*k*T*C_S/2, does not depend on
* the tail current or on the load, so this stands for each of the four
* transfers of a quadrant; two are simulated and the variance doubled.
* The band ends at 10 MHz: the CTA's noise rolls off at gm/(2 pi C_S),
* about 0.4 MHz. Above it lies the switches' thermal noise on the 15 fF
* top load, printed apart as top_wideband_lsb_rms.
*
* Sampled terms, added in quadrature as estimates from the unit capacitor
* at the corner: the top reset (kT over the 32 units of the joined top),
* the VTH precharge (kT over its 32 units), and the auto-zero (kT over the
* 30-unit gate hold, times the gain of 2, averaged over four transfers).
* The comparator's input noise comes from .noise in its integration phase,
* integrated to 1 GHz, about the inverse of twice its integration time.
* None of these is a periodic noise analysis.
* The default sparse solver: KLU gives wrong .noise results.

.options sparse

* ------------------------------------------------------------ levels
.param itail = 80n
.param vdrain = 0.5
.param vcolumn = 0.65
.csparam lsb_volts = {0.8/256}

* ------------------------------------------------------------ supplies
VSUPPLY  vdd   0 {vdd}
VREFHIGH vrefh 0 1.2
VREFLOW  vrefl 0 0.4 ac 1

* ------------------------------------------------------------ transfer state
* AZ and CLAMP low, row 0 selected, tops joined, bits and offset lines
* low. The pixel holds both columns (AC ground).
VAZ    az    0 0
VCLAMP clamp 0 0
VSEL0  selr0 0 {vdd}
VSEL1  selr1 0 0
VTRST  trst  0 0
VAVG   avg   0 {vdd}
VBITS  bits  0 0
VCOLA  cola  0 {vcolumn} ac 0
VCOLB  colb  0 {vcolumn}
CTOP   vtop  0 15f

XDUT cola colb clamp az selr0 selr1 trst avg 0 0 0 0 bits bits bits bits bits vtop vrefh vrefl vdd 0 core

* ------------------------------------------------------------ unit and temperature
VUNIT  unit_top 0 0 ac 1
XUNIT  unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
BKELVIN kelvin  0 V = temper + 273.15

* ------------------------------------------------------------ comparator
* Integration phase: clock high, both inputs at the threshold's level, the
* latch outputs held at VDD as just after reset, so the latch has not yet
* regenerated. The held outputs' currents, differenced through 10 kOhm
* transresistances, carry the input pair's and the latch NMOS's noise.
VCMPP  cmp_p  0 0.8 ac 0
VCMPN  cmp_n  0 0.8
VCMPCK cmp_clk 0 {vdd}
XCMP   cmp_p cmp_n cmp_clk cmp_out vdd 0 cmp
VHOLDP vdd xcmp.out_p 0
VHOLDN vdd xcmp.out_n 0
HHOLDP hold_p 0 VHOLDP 10k
HHOLDN hold_n 0 VHOLDN 10k

* ------------------------------------------------------------ operating point
* Noiseless tail current into each source, out of the joined top. 10 GOhm
* ties each gate to its drain for DC only (100 x gmin; pole near 20 Hz);
* 1 GOhm sets the top's DC level (pole near 150 Hz). Both lie well below
* the 10 kHz band edge and add about 1 % to the variance.
ISRCA vrefh xdut.xctaa.source {itail}
ISRCB vrefh xdut.xctab.source {itail}
ITOP  vtop  0 {2*itail}
RTOP  vtop  vmid 1g
VMID  vmid  0 {vdrain}
RGATEA xdut.xctaa.gate xdut.outa 10g
RGATEB xdut.xctab.gate xdut.outb 10g

.control
set num_threads=1
op
let vsg_a = v(xdut.xctaa.source) - v(xdut.xctaa.gate)
let vsd_a = v(xdut.xctaa.source) - v(xdut.outa)
print vsg_a vsd_a v(vtop)

* ---------------------------------------------------------- LSB at the top
* All 32 unit bottoms sit on VREFL: the top follows VREFL by
* 32C/(32C + Cpar), which scales 1 LSB to the top.
ac lin 1 100k 100k
let top_gain = abs(v(vtop))
let lsb_top  = lsb_volts*top_gain
let unit_farads = abs(i(vunit))/(2*pi*100k)
let kt          = 1.380649e-23*op1.v(kelvin)

* ---------------------------------------------------------- noise
alter @vcola[acmag] = 1
noise v(vtop) vcola dec 20 10k 10meg
setplot noise2
let transfer_lsb_rms = sqrt(2)*onoise_total/ac1.lsb_top
let input_uv_rms     = 1e6*sqrt(2)*onoise_total
noise v(vtop) vcola dec 20 10k 10g
setplot noise4
let top_wideband_lsb_rms = sqrt(2)*onoise_total/ac1.lsb_top
alter @vcola[acmag] = 0
alter @vcmpp[acmag] = 1
noise v(hold_p, hold_n) vcmpp dec 20 10k 1g
setplot noise6
let comparator_lsb_rms = inoise_total/ac1.lsb_top

* ---------------------------------------------------------- sampled terms
let top_reset_lsb_rms  = sqrt(ac1.kt/(32*ac1.unit_farads))/ac1.lsb_top
let precharge_lsb_rms  = sqrt(ac1.kt/(32*ac1.unit_farads))/ac1.lsb_top
let auto_zero_lsb_rms  = sqrt(ac1.kt/(30*ac1.unit_farads))/ac1.lsb_top
let transfer_lsb_rms   = noise2.transfer_lsb_rms
let input_lsb_rms      = sqrt(transfer_lsb_rms^2 + top_reset_lsb_rms^2 + precharge_lsb_rms^2
+                        + auto_zero_lsb_rms^2 + comparator_lsb_rms^2)
let top_gain_ratio     = ac1.top_gain
let unit_ff            = 1e15*ac1.unit_farads
let input_uv_rms       = noise2.input_uv_rms
let top_wideband_lsb_rms = noise4.top_wideband_lsb_rms
print top_gain_ratio unit_ff input_uv_rms transfer_lsb_rms top_reset_lsb_rms precharge_lsb_rms
print auto_zero_lsb_rms comparator_lsb_rms top_wideband_lsb_rms input_lsb_rms
rusage time
.endc
.end
