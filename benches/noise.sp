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
* top load (kT/C, about 0.5 mV over 10 GHz), which the comparator filters
* and which belongs to the comparator's own budget; it is printed apart as
* top_wideband_lsb_rms. Left out: the sampled kT/C of the auto-zero (gate
* on C_H + C_AZ) and of the top reset, each smaller than the transfer term.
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
* low. The pixel holds
* both columns (AC ground).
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

* ------------------------------------------------------------ operating point
* Noiseless tail current into each source, out of the joined top. 10 GOhm
* ties each gate to its drain for DC only (100 x gmin; pole near 20 Hz);
* 1 GOhm sets the top's DC level (pole near 150 Hz). Both lie well below
* the 10 kHz band edge and add about 1 % to the variance.
ISRCA vrefh xdut.xctaa.src {itail}
ISRCB vrefh xdut.xctab.src {itail}
ITOP  vtop  0 {2*itail}
RTOP  vtop  vmid 1g
VMID  vmid  0 {vdrain}
RGATEA xdut.xctaa.gate xdut.outa 10g
RGATEB xdut.xctab.gate xdut.outb 10g

.control
set num_threads=1
op
let vsg_a = v(xdut.xctaa.src) - v(xdut.xctaa.gate)
let vsd_a = v(xdut.xctaa.src) - v(xdut.outa)
print vsg_a vsd_a v(vtop)

* ---------------------------------------------------------- LSB at the top
* All 32 unit bottoms sit on VREFL: the top follows VREFL by
* 32C/(32C + Cpar), which scales 1 LSB to the top.
ac lin 1 100k 100k
let top_gain = abs(v(vtop))
let lsb_top  = lsb_volts*top_gain

* ---------------------------------------------------------- noise
alter @vcola[acmag] = 1
noise v(vtop) vcola dec 20 10k 10meg
setplot noise2
let input_lsb_rms  = sqrt(2)*onoise_total/ac1.lsb_top
let input_uv_rms   = 1e6*sqrt(2)*onoise_total
noise v(vtop) vcola dec 20 10k 10g
setplot noise4
let top_wideband_lsb_rms = sqrt(2)*onoise_total/ac1.lsb_top
let top_gain_ratio = ac1.top_gain
let input_uv_rms   = noise2.input_uv_rms
let input_lsb_rms  = noise2.input_lsb_rms
print top_gain_ratio input_uv_rms input_lsb_rms top_wideband_lsb_rms
rusage time
.endc
.end
