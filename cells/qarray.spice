* ---------------------------------------------------------------------------
* qarray.spice -- quadrant capacitor array, selects, reset, averaging
* ---------------------------------------------------------------------------
* Four groups of 8 units: T0 (row 0, A), T1 (row 0, B), T2 (row 1, A),
* T3 (row 1, B). Each group holds 4 units of B4, 2 of B3, 1 of B2 and one
* single unit: B1 in T0 and T3, B0 in T1, the fixed unit in T2. A bit high
* puts its bottoms at VREFH, low at VREFL.
*
* TRST also clears VTOP, which the averaging gates leave floating between
* strips with the last conversion's charge.

.subckt qarray INA INB SELR0 SELR1 TRST AVG OFFSET4_ROW0 OFFSET4_ROW1 OFFSET3_ROW0 OFFSET3_ROW1 B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS

* ------------------------------------------------------------ drivers
XMS0BP    S0B    SELR0        VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0BN    S0B    SELR0        VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0DP    S0D    S0B          VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0DN    S0D    S0B          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1BP    S1B    SELR1        VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1BN    S1B    SELR1        VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1DP    S1D    S1B          VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1DN    S1D    S1B          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRBP    TRB    TRST         VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRBN    TRB    TRST         VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRDP    TRD    TRB          VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRDN    TRD    TRB          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAVBP    AVB    AVG          VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAVBN    AVB    AVG          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAVDP    AVD    AVB          VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAVDN    AVD    AVB          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ bottom switches
* An inverter (a NOR with the OFFSET line for B4 and B3) from VDD, then an
* inverter between VREFH and VREFL. B4 and B3 have one bottom line a row
* (R0: T0 and T1, R1: T2 and T3); an OFFSET line high holds its row's line
* at VREFH, and its step takes the kick charge back out of the group.
* The kick charge comes in at the CTA's subthreshold current, so a step
* ahead of it takes the top negative, where the off switches conduct: the
* sequencer drops OFFSET3 one clock after the kick and OFFSET4 half a clock
* before the select opens.
XMB4N0PA  B4M0   B4           VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4N0PB  B4N0   OFFSET4_ROW0 B4M0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4N0NA  B4N0   B4           VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4N0NB  B4N0   OFFSET4_ROW0 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT40P  BOT4R0 B4N0         VREFH VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 units: 3 ns at ss_cold
XMBOT40N  BOT4R0 B4N0         VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1.4 V drive
XMB3N0PA  B3M0   B3           VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3N0PB  B3N0   OFFSET3_ROW0 B3M0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3N0NA  B3N0   B3           VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3N0NB  B3N0   OFFSET3_ROW0 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT30P  BOT3R0 B3N0         VREFH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 4 units
XMBOT30N  BOT3R0 B3N0         VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1.4 V drive
XMB4N1PA  B4M1   B4           VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4N1PB  B4N1   OFFSET4_ROW1 B4M1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4N1NA  B4N1   B4           VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4N1NB  B4N1   OFFSET4_ROW1 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT41P  BOT4R1 B4N1         VREFH VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 units: 3 ns at ss_cold
XMBOT41N  BOT4R1 B4N1         VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1.4 V drive
XMB3N1PA  B3M1   B3           VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3N1PB  B3N1   OFFSET3_ROW1 B3M1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3N1NA  B3N1   B3           VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3N1NB  B3N1   OFFSET3_ROW1 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT31P  BOT3R1 B3N1         VREFH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 4 units
XMBOT31N  BOT3R1 B3N1         VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1.4 V drive
XMB2NP    B2N    B2           VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2NN    B2N    B2           VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT2P   BOT2   B2N          VREFH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT2N   BOT2   B2N          VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1.4 V drive
XMB1NP    B1N    B1           VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1NN    B1N    B1           VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT1P   BOT1   B1N          VREFH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT1N   BOT1   B1N          VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1.4 V drive
XMB0NP    B0N    B0           VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0NN    B0N    B0           VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT0P   BOT0   B0N          VREFH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBOT0N   BOT0   B0N          VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1.4 V drive
* fixed unit, tied to VREFL; no unit is held as a pedestal offset
XMBOTFN   BOTF   VDD          VREFL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: tie to VREFL

* ------------------------------------------------------------ group selects
XMSELT0N  INA    S0D          T0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: top 0 to 0.5 V
XMSELT0P  INA    S0B          T0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: top 0.5 to 0.9 V
XMSELT1N  INB    S0D          T1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELT1P  INB    S0B          T1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELT2N  INA    S1D          T2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELT2P  INA    S1B          T2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELT3N  INB    S1D          T3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELT3P  INB    S1B          T3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ top reset
XMRSTT0   T0     TRD          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 300 fF in 10 ns
XMRSTT1   T1     TRD          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSTT2   T2     TRD          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSTT3   T3     TRD          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSTVTOP VTOP   TRD          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ averaging gates
XMAVGT0N  T0     AVD          VTOP  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: conducts at VTOP 0.8 V, VDD 1.62 V
XMAVGT0P  T0     AVB          VTOP  VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, minimum length of the device: about 10 kohm at ss_cold
XMAVGT1N  T1     AVD          VTOP  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as T0
XMAVGT1P  T1     AVB          VTOP  VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as T0
XMAVGT2N  T2     AVD          VTOP  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as T0
XMAVGT2P  T2     AVB          VTOP  VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as T0
XMAVGT3N  T3     AVD          VTOP  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as T0
XMAVGT3P  T3     AVB          VTOP  VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as T0

* ------------------------------------------------------------ units
* Top plate c0 on the group top.
XC00      T0    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC01      T0    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC02      T0    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC03      T0    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC04      T0    BOT3R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC05      T0    BOT3R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC06      T0    BOT2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC07      T0    BOT1   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC10      T1    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC11      T1    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC12      T1    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC13      T1    BOT4R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC14      T1    BOT3R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC15      T1    BOT3R0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC16      T1    BOT2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC17      T1    BOT0   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC20      T2    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC21      T2    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC22      T2    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC23      T2    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC24      T2    BOT3R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC25      T2    BOT3R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC26      T2    BOT2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC27      T2    BOTF   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC30      T3    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC31      T3    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC32      T3    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC33      T3    BOT4R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC34      T3    BOT3R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC35      T3    BOT3R1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC36      T3    BOT2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC37      T3    BOT1   sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends qarray
