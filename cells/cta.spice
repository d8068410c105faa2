* ---------------------------------------------------------------------------
* cta.spice -- charge-transfer amplifier with double sampling
* ---------------------------------------------------------------------------
* C_S (16 units) couples the column into the PMOS source. At auto-zero the
* source is held at VREFH and the gate is diode-connected onto C_H and C_AZ;
* the gate then holds on C_H while a group select takes the transfer.

.subckt cta COL OUT CLAMP AZ SELR0 SELR1 VREFH VDD VSS

* ------------------------------------------------------------ drivers
* AZ -> AZB -> AZD -> AZR: AZD opens the diode and C_AZ before AZR
* releases the source, so the gate freezes with the source still held.
XMAZ1P   AZB  AZ    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ1N   AZB  AZ    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ2P   AZD  AZB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ2N   AZD  AZB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ3P   AZR  AZD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ3N   AZR  AZD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL1P   CLB  CLAMP VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL1N   CLB  CLAMP VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL2P   CLD  CLB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL2N   CLD  CLB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third clamp stage: the drain reset trails AZD where both rise together
XMCL3P   CLE  CLD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL3N   CLE  CLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drain reset = CLAMP and not AZ
XMORSPA  ORSM CLE   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSPB  ORST AZD   ORSM  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSNA  ORST CLE   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSNB  ORST AZD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick = (SELR0 or SELR1) and not CLAMP
XMSELPA  SELM SELR0 VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELPB  SELN SELR1 SELM  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELNA  SELN SELR0 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELNB  SELN SELR1 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKPA  KCKM CLD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKPB  KCK  SELN  KCKM  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKNA  KCK  CLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKNB  KCK  SELN  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKBP  KCKB KCK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKBN  KCKB KCK   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ column clamp
XMCLAMP  COL  CLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1 pF to VSS in 20 ns

* ------------------------------------------------------------ sampling capacitor
XCS00    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS01    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS02    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS03    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS04    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS05    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS06    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS07    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS08    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS09    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS10    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS11    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS12    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS13    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS14    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS15    SRC  COL  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ amplifier
* Own n-well tied to the source: SRC rises to VREFH + 0.45 V. Magic
* extracts the well as capacitance only, so the schematic has no well diode.
XMAMP    OUT  GATE  SRC   SRC  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 16/0.5: weak inversion at 0.1 uA, DIBL 0.007
XMHOLD   SRC  AZR   VREFH VDD  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kOhm: C_S settles in 5 ns

* ------------------------------------------------------------ kick
* C_KICK steps from VSS to VREFH with each transfer (group select high,
* CLAMP low) and lifts the source about 0.2 V past the subthreshold bend.
* The row offset of each group (6 units x 0.8 V) takes the kick charge
* (4 units x 1.2 V) back out once it is in. The kick line falls two gates
* after the group select opens.
XMKICKP  KICK KCKB  VREFH VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 4 units in 2 ns
XMKICKN  KICK KCKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK00    SRC  KICK sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK01    SRC  KICK sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK02    SRC  KICK sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK03    SRC  KICK sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ drain reset
* In the clamp clock of the transfer phase the drain and the selected group
* top go to VSS, so charge the drain picks up after the release never
* reaches the group.
XMORST   OUT  ORST  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drain and group, 300 fF, in 10 ns

* ------------------------------------------------------------ gate hold
* The gate-to-well capacitance (about 20 fF) makes the gate follow the
* source by Cgg/(C_H + Cgg), which bends the transfer: hence C_H of 20 units.
XMDIODE  GATE AZD   OUT   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 um: at 0.5 um its leakage moved the gate 0.8 mV in a transfer at ff_hot
XCH      GATE VSS  sky130_fd_pr__cap_mim_m3_1 w=18.53 l=18.53 $ C_H, 20 units in one: about 700 fF at tt

* ------------------------------------------------------------ auto-zero current
* C_AZ is reset to VSS while CLAMP is high and joins the drain for AZ and
* not CLAMP, so the release current is about C*n*Vt/t (C = C_H + C_AZ,
* t = 450 ns), near 0.1 uA at every corner whatever the threshold.
XMAZ     OUT  AZD   AZN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drain load
XMAZCL   AZN  CLB   CAZ   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: in series with XMAZ
XMAZRST  CAZ  CLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: C_AZ to VSS in 20 ns
XCAZ     CAZ  VSS  sky130_fd_pr__cap_mim_m3_1 w=16.56 l=16.56 $ C_AZ, 16 units in one: about 560 fF at tt

.ends cta
