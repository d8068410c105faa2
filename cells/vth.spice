* ---------------------------------------------------------------------------
* vth.spice -- pseudo-differential comparator threshold
* ---------------------------------------------------------------------------
* vth_top carries the unit capacitors and copies of the devices on the joined
* array top; VTH reaches the comparator through a copy of the selector, so
* both comparator inputs see the same series gate, junctions and kick-back.
* Diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Switching PMOS are
* l=0.3: at minimum length they leak about 40 nA/um at ff_hot.

.subckt vth RAMP VTH PRE STEP VREFH VREFL VDD VSS

* ------------------------------------------------------------ ramp coupling
XCR vth_top RAMP sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ kick-back compensation
* 2 units VSS to VREFH and 29 units VREFL to VREFH lift vth_top from VSS to
* (2 x 1.2 V + 29 x 0.8 V) / 32 = 0.8 V, less the share of parasitics
XCKH00 vth_top k_high sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKH01 vth_top k_high sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL00 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL01 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL02 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL03 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL04 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL05 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL06 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL07 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL08 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL09 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL10 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL11 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL12 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL13 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL14 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL15 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL16 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL17 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL18 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL19 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL20 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL21 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL22 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL23 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL24 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL25 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL26 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL27 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKL28 vth_top k_low  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ step driver
XMSN step_b STEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSP step_b STEP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ------------------------------------------------------------ bottom switches
* 29 units (1 pF): about 6 kohm at ss_cold, settled well inside the clock
XMKLN k_low  step_b VREFL VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMKLP k_low  step_b VREFH VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.3 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMKHN k_high step_b VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKHP k_high step_b VREFH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ precharge
XMP1N pre_b  PRE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1P pre_b  PRE   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2N pre_on pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2P pre_on pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the array's top reset device, so both tops leak alike at ff_hot
XMPRE vth_top pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ array-top copies
* The joined array top carries four more reset devices (one per group),
* four closed averaging gates and the group side of four open select gates.
XMTR1 vth_top VSS VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTR2 vth_top VSS VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTR3 vth_top VSS VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTR4 vth_top VSS VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAV1N vth_top VDD vth_top VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAV1P vth_top VSS vth_top VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAV2N vth_top VDD vth_top VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAV2P vth_top VSS vth_top VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAV3N vth_top VDD vth_top VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAV3P vth_top VSS vth_top VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAV4N vth_top VDD vth_top VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAV4P vth_top VSS vth_top VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* open selects: two devices of each type with both ends on vth_top give the
* junction area of four with one end there
XMSL1N vth_top VSS vth_top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSL1P vth_top VDD vth_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSL2N vth_top VSS vth_top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSL2P vth_top VDD vth_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ selector copy
* Left gate closed for good, right gate open with both ends on VTH so it
* leaks nothing, output discharge open: VTH meets the comparator through
* the same series gate and junctions as the array top.
XMGLN vth_top VDD VTH VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGLP vth_top VSS VTH VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRN VTH     VSS VTH VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRP VTH     VDD VTH VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX1  VTH     VSS nx  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX2  nx      VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vth
