* ---------------------------------------------------------------------------
* inmux.spice -- 2:1 array-top selector with discharged output
* ---------------------------------------------------------------------------
* A select closes its gate only after the discharge has let go of OUT, and
* the discharge returns only after both gates are open. OUT therefore starts
* every selection from VSS, so no charge passes from one quadrant to the other.
* Diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Switching PMOS are
* l=0.3: at minimum length they leak about 40 nA/um at ff_hot.

.subckt inmux INL INR SELL SELR OUT VDD VSS

* ------------------------------------------------------------ input buffers
XMBL1N sell_b SELL   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBL1P sell_b SELL   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBL2N sel_l  sell_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBL2P sel_l  sell_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBR1N selr_b SELR   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBR1P selr_b SELR   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBR2N sel_r  selr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBR2P sel_r  selr_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ discharge gate
* discharge = NOR(sel_l, sel_r, enable_l, enable_r)
XMDN1 discharge sel_l    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN2 discharge sel_r    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN3 discharge enable_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN4 discharge enable_r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long pull-up stack: the discharge rises a few ns after a gate has opened
XMDP1 nd1       sel_l    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP2 nd2       sel_r    nd1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP3 nd3       enable_l nd2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP4 discharge enable_r nd3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ gate enables
* enable_l = NOR(sell_b, discharge): rises only once the discharge is low
XMELN1 enable_l sell_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMELN2 enable_l discharge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMELP1 nel      sell_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMELP2 enable_l discharge nel VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMERN1 enable_r selr_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMERN2 enable_r discharge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMERP1 ner      selr_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMERP2 enable_r discharge ner VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMILN enable_l_b enable_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMILP enable_l_b enable_l VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIRN enable_r_b enable_r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIRP enable_r_b enable_r VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ transmission gates
* L = 0.3: off-state leakage between the quadrants at ff_hot. The gate sits
* inside the comparator's kick-back recovery (both inputs drop about 130 mV
* at the strobe and the latch resolves 1.5 ns into the recovery), so its
* resistance and threshold mismatch become input offset: at 0.42 um one
* mismatch draw of +3 sigma set the left quadrant 9 codes below the right.
* 2 um cuts the threshold sigma about 4x and the resistance 5x; the copies
* in vth follow.
XMGLN INL enable_l   OUT VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGLP INL enable_l_b OUT VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRN INR enable_r   OUT VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRP INR enable_r_b OUT VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------ output discharge
* stacked long pair: subthreshold leakage off the selected top at ff_hot
XMX1 OUT discharge nx  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX2 nx  discharge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends inmux
