* ---------------------------------------------------------------------------
* cmp.spice -- StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------
* out_p falls when INP > INN; q follows INP > INN and holds through reset.
* Diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Switching PMOS are
* l=0.3: at minimum length they leak about 40 nA/um at ff_hot.

.subckt cmp INP INN CLK OUT VDD VSS

* ------------------------------------------------------------ clock buffer
* drives five small gates
XMCB1N clock_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB1P clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCB2N clock   clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB2P clock   clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ input stage
* tail: strobe only, short of limiting the pair at ss_cold
XMT  tail    clock VSS  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* low-VT pair: inputs sit at 0.75 V at ss_cold. 1 um2 each: the strobe
* pulls the tail down and the forming channels draw their charge from the
* inputs, a common-mode kick of about 80 mV at 2 um2 that scales with the
* gate area. Long and narrow for small drains. Offset about 8 mV rms over
* four mismatch draws with the selectors (a constant of the column, taken
* out by the two-point fit); decision 4.7 ns at 0.5 mV at ss_cold.
XMIP drain_p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN drain_n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ latch
* l=0.3 for matching (minimum devices gave 11 mV offset sigma); kept
* narrow since every strobe charges these nodes from VDD
XMLP out_p out_n drain_p VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMLN out_n out_p drain_n VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMUP out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMUN out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ------------------------------------------------------------ reset
* minimum size: the whole reset half-clock is available
XMRP  out_p   clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN  out_n   clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRDP drain_p clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRDN drain_n clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ output inverters
* equal loads on out_p and out_n whatever the latch holds: a NAND latch on
* these nodes gave a state-dependent offset above 0.5 mV
XMIPN set   out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIPP set   out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMINN reset out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINP reset out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ SR latch
* NOR pair: set and reset are both low while the clock is low
XMQ1N q   reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ2N q   q_b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ1P nq1 reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQ2P q   q_b   nq1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1N q_b set   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2N q_b q     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB1P nb1 set   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2P q_b q     nb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ output buffer
XMO1N out_b q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO1P out_b q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO2N OUT   out_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO2P OUT   out_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends cmp
