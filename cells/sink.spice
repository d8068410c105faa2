* ---------------------------------------------------------------------------
* sink.spice -- single-slope ramp sink with slope trim
* ---------------------------------------------------------------------------
* Both mirror sides are self-cascoded pairs on one gate (a wide short device
* over a narrow long one), which keeps the output saturated down to 0.3 V.
* The trim switches C_SS units: each clear bit shorts its units to RAMP, so
* their bottom plates never swing below VSS.
* Diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Switching PMOS are
* l=0.3: at minimum length they leak about 40 nA/um at ff_hot.

.subckt sink IBIAS RAMP EN RRST TRIM2 TRIM1 TRIM0 VREFH VDD VSS

* ------------------------------------------------------------ control buffers
XMENAN en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENAP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMENBN en_on en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENBP en_on en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRRAN rrst_b RRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRRAP rrst_b RRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT0AN trim_b_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0AP trim_b_0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT0BN trim_on_0 trim_b_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0BP trim_on_0 trim_b_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT1AN trim_b_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1AP trim_b_1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT1BN trim_on_1 trim_b_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1BP trim_on_1 trim_b_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT2AN trim_b_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2AP trim_b_2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT2BN trim_on_2 trim_b_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2BP trim_on_2 trim_b_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ mirror input
* IBIAS = 1 uA. Each side is a self-cascode: narrow long fingers under
* wider short ones on the same gate. Every finger of a kind is the same
* size, so the kit's width-dependent corner shifts leave the 6:4 ratio
* alone (unequal cascode widths moved it 2 % at ss_cold). The 6:4 ratio's
* sigma is about 1.4 % at tt. Longer long fingers match better but load
* the held bias: at 0.5/20 um it recovered over 100 ns after each dip.
XMIC1 IBIAS bias input_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMIC2 IBIAS bias input_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMIC3 IBIAS bias input_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMIB1 input_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIB2 input_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIB3 input_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIB4 input_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIB5 input_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIB6 input_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------ bias hold
* The bench gates IBIAS off outside the ramp. The diode opens with EN, so
* the gate holds its level and the next ramp starts at full current
* instead of recharging about 0.3 V of decay (a 20 ns late start at
* ss_cold). The held gate still dips about 65 mV at each ramp end, as the
* long fingers' drains collapse, and recovers at the next start (about
* 15 ns late at tt). The very first ramp after power-up starts late.
XMHN IBIAS en_on bias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHP IBIAS en_b  bias VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ mirror output
* four of the six input fingers: 0.67 uA into about 19 units, 1 V/us
XMOC1 RAMP output_gate output_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOC2 RAMP output_gate output_mid VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOB1 output_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOB2 output_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOB3 output_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOB4 output_mid bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12.0 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------ enable
* The switch sits on the small cascode gate only, so turning the sink on
* takes little charge from the held bias. The pull-down is NOR(EN, en_on):
* it lets go before the switch closes and returns after it opens, so it
* never draws on the held bias.
XMENN bias        en_on   output_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENO output_gate en_pull VSS         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUN1 en_pull EN    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUN2 en_pull en_on VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUP1 en_pull_m EN  VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPUP2 en_pull en_on en_pull_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ ramp reset
* RAMP must be back at VREFH before the VTH precharge lets go in the same
* clock: any rise left after it couples onto VTH through C_R (14 mV at
* ss_cold with a 1 um switch, the right quadrant 4 codes low). Off with its
* gate at VDD against a VREFH source, so the short channel does not leak.
XMRR RAMP rrst_b VREFH VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------ C_SS
* 15 units; with C_R, the trim units and junctions RAMP holds 17 to 24
* units, so the 3-bit trim spans 1.41 in slope, 4 to 6 % a step
XCS00 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS01 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS02 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS03 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS04 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS05 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS06 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS07 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS08 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS09 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS10 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS11 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS12 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS13 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS14 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ slope trim
* a set bit adds its units to C_SS: a higher code gives a smaller span
* bit 0: 1 unit
XCT00 RAMP bottom_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMTG0 bottom_0 trim_on_0 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN0 bottom_0 trim_b_0  RAMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTP0 bottom_0 trim_on_0 RAMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1: 2 units
XCT10 RAMP bottom_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT11 RAMP bottom_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMTG1 bottom_1 trim_on_1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN1 bottom_1 trim_b_1  RAMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTP1 bottom_1 trim_on_1 RAMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2: 4 units
XCT20 RAMP bottom_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT21 RAMP bottom_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT22 RAMP bottom_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT23 RAMP bottom_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMTG2 bottom_2 trim_on_2 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN2 bottom_2 trim_b_2  RAMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTP2 bottom_2 trim_on_2 RAMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sink
