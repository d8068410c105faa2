* ---------------------------------------------------------------------------
* vth.spice -- pseudo-differential comparator threshold, array replica
* ---------------------------------------------------------------------------
* The threshold path is built of the array-top path's own parts, so both
* comparator inputs take the strobe's kick-back through equal impedances:
* four groups of 8 units, each with its top reset, the group side of a
* select and an averaging gate to vth_top; C_K's bottom lines sized and
* driven as the array's bit lines; vth_top meets the comparator through an
* inmux instance selected with STEP, as the array top through the selector.
* Device sizes follow the quadrant array and are not commented again here.
*
* Window: vth_top is reset to VSS, then the C_K lines step to VREFH: 26
* units from VREFL and 1 unit from VSS, while a 4-unit line stays at VREFL.
* The lift, (26 x 0.8 V + 1 x 1.2 V) / 32 less the parasitics' share, is
* 27.5 SAR steps, against 31 for the array with all bits high, so that a
* dark quadrant's fitted code stays at 1 or more at every corner on the
* extracted core, whose array top carries more wiring than this replica.
* Diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt vth RAMP VTH PRE STEP VREFH VREFL VDD VSS

* ------------------------------------------------------------ precharge drivers
XMPR1P    pre_b    PRE      VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1N    pre_b    PRE      VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2P    pre_on   pre_b    VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2N    pre_on   pre_b    VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ averaging drivers
* closed while STEP is high; the array's gates close one clock earlier
XMAV1P    avg_b    STEP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAV1N    avg_b    STEP     VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAV2P    avg_on   avg_b    VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAV2N    avg_on   avg_b    VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ line drivers
* one first stage a line from STEP, as each bit line from its bit: a NOR
* with the row's offset input (here at VSS) for the 8- and 4-unit row lines
XMS4APA   step4a_m STEP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4APB   step4a_b VSS      step4a_m VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4ANA   step4a_b STEP     VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4ANB   step4a_b VSS      VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4BPA   step4b_m STEP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4BPB   step4b_b VSS      step4b_m VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4BNA   step4b_b STEP     VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4BNB   step4b_b VSS      VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3APA   step3a_m STEP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3APB   step3a_b VSS      step3a_m VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3ANA   step3a_b STEP     VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3ANB   step3a_b VSS      VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3BPA   step3b_m STEP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3BPB   step3b_b VSS      step3b_m VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3BNA   step3b_b STEP     VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3BNB   step3b_b VSS      VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2P     step2_b  STEP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2N     step2_b  STEP     VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0P     step0_b  STEP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0N     step0_b  STEP     VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ bottom switches
XMB4AP    bot4a    step4a_b VREFH    VDD  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4AN    bot4a    step4a_b VREFL    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the array's 8-unit lines
XMB4BP    bot4b    step4b_b VREFH    VDD  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4BN    bot4b    step4b_b VREFL    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the array's 8-unit lines
XMB3AP    bot3a    step3a_b VREFH    VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3AN    bot3a    step3a_b VREFL    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3BP    bot3b    step3b_b VREFH    VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3BN    bot3b    step3b_b VREFL    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P     bot2     step2_b  VREFH    VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2N     bot2     step2_b  VREFL    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0P     bot0     step0_b  VREFH    VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0N     bot0     step0_b  VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steps from VSS
XMB1N     bot1     VDD      VREFL    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held at VREFL, as the fixed unit

* ------------------------------------------------------------ top resets
XMRG0     g0       pre_on   VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRG1     g1       pre_on   VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRG2     g2       pre_on   VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRG3     g3       pre_on   VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRT      vth_top  pre_on   VSS      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ averaging gates
XMAG0N    g0       avg_on   vth_top  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAG0P    g0       avg_b    vth_top  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAG1N    g1       avg_on   vth_top  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAG1P    g1       avg_b    vth_top  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAG2N    g2       avg_on   vth_top  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAG2P    g2       avg_b    vth_top  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAG3N    g3       avg_on   vth_top  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAG3P    g3       avg_b    vth_top  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ open selects
* the group side of each group's select; each device joins two groups
* that the averaging gates hold at one level, so it leaks nothing
XMSL01N   g0       VSS      g1       VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL01P   g0       VDD      g1       VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL23N   g2       VSS      g3       VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL23P   g2       VDD      g3       VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ units
* top plate c0 on the group; groups as the array's T0 to T3, C_R in the
* fixed unit's place
XC00      g0    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC01      g0    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC02      g0    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC03      g0    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC04      g0    bot3a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC05      g0    bot3a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC06      g0    bot1    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC07      g0    bot2    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC10      g1    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC11      g1    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC12      g1    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC13      g1    bot4a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC14      g1    bot3a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC15      g1    bot3a   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC16      g1    bot1    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC17      g1    bot0    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC20      g2    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC21      g2    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC22      g2    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC23      g2    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC24      g2    bot3b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC25      g2    bot3b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC26      g2    bot1    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC27      g2    RAMP    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC30      g3    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC31      g3    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC32      g3    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC33      g3    bot4b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC34      g3    bot3b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC35      g3    bot3b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC36      g3    bot1    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC37      g3    bot2    sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ selector copy
* the right input on vth_top as well: its gate stays open
XSEL      vth_top vth_top STEP    VSS  VTH  VDD VSS inmux

.ends vth
