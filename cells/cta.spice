* ---------------------------------------------------------------------------
* cta.spice -- charge-transfer amplifier with double sampling
* ---------------------------------------------------------------------------
* C_S (16 units) couples the column into the PMOS source. At auto-zero the
* source is held at VREFH and the gate is diode-connected onto C_H and C_AZ;
* the gate then holds on C_H while a group select takes the transfer.

.subckt cta COL OUT CLAMP AZ SELR0 SELR1 VREFH VDD VSS

* ------------------------------------------------------------ drivers
* AZ -> az_b -> az_delayed -> hold_b: az_delayed opens the diode and C_AZ
* before hold_b releases the source, so the gate freezes with the source
* still held.
XMAZ1P   az_b                  AZ             VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ1N   az_b                  AZ             VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ2P   az_delayed            az_b           VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ2N   az_delayed            az_b           VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ3P   hold_b                az_delayed     VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ3N   hold_b                az_delayed     VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL1P   clamp_b               CLAMP          VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL1N   clamp_b               CLAMP          VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL2P   clamp_delayed         clamp_b        VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL2N   clamp_delayed         clamp_b        VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third clamp stage: the drain reset trails az_delayed where both rise together
XMCL3P   clamp_late_b          clamp_delayed  VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL3N   clamp_late_b          clamp_delayed  VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick = (SELR0 or SELR1) and not CLAMP
XMSELPA  select_pull_up        SELR0          VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELPB  select_none           SELR1          select_pull_up        VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELNA  select_none           SELR0          VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELNB  select_none           SELR1          VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKPA  kick_pull_up          clamp_delayed  VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKPB  kick_on               select_none    kick_pull_up          VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKNA  kick_on               clamp_delayed  VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKNB  kick_on               select_none    VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKBP  kick_b                kick_on        VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKCKBN  kick_b                kick_on        VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transferred: set by the kick, cleared by the auto-zero
XMTRQPA  transferred_pull_up   az_delayed     VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRQPB  transferred           transferred_b  transferred_pull_up   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRQNA  transferred           az_delayed     VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRQNB  transferred           transferred_b  VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRBPA  transferred_b_pull_up kick_on        VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRBPB  transferred_b         transferred    transferred_b_pull_up VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRBNA  transferred_b         kick_on        VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRBNB  transferred_b         transferred    VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain reset = not AZ and not kick, and CLAMP or transferred
XMORSPA  reset_pull_up_1       az_delayed     VDD                   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSPB  reset_pull_up_2       kick_on        reset_pull_up_1       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSPC  drain_reset           transferred_b  reset_pull_up_2       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSPD  drain_reset           clamp_late_b   reset_pull_up_2       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSNA  drain_reset           az_delayed     VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSNB  drain_reset           kick_on        VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSNC  drain_reset           transferred_b  reset_pull_down       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMORSND  reset_pull_down       clamp_late_b   VSS                   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ column clamp
XMCLAMP  COL           clamp_delayed VSS           VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 1 pF to VSS in 20 ns

* ------------------------------------------------------------ sampling capacitor
XCS00    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS01    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS02    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS03    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS04    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS05    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS06    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS07    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS08    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS09    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS10    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS11    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS12    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS13    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS14    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS15    source        COL            sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ amplifier
* Own n-well tied to the source, which rises to VREFH + 0.45 V. Magic
* extracts the well as capacitance only, so the schematic has no well diode.
XMAMP    OUT           gate          source        source sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 16/0.5: weak inversion at 0.15 uA, DIBL 0.007
XMHOLD   source        hold_b        VREFH         VDD    sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kOhm: C_S settles in 5 ns

* ------------------------------------------------------------ kick
* C_KICK steps from VSS to VREFH with each transfer (group select high,
* CLAMP low) and lifts the source about 0.2 V past the subthreshold bend.
* The row offset of each group (6 units x 0.8 V) takes the kick charge
* (4 units x 1.2 V) back out once it is in. The kick line falls after the
* group select opens, through a long pull-down, so that the drain reset
* holds the drain before the source steps down.
XMKICKP  kick          kick_b        VREFH         VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 4 units in 2 ns
XMKICKN  kick          kick_b        VSS           VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 um: the kick falls after the drain reset is on
XCK00    source        kick          sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK01    source        kick          sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK02    source        kick          sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK03    source        kick          sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------ drain reset
* In the clamp clock of the transfer phase the drain and the selected group
* top go to VSS, so charge the drain picks up after the release never
* reaches the group. Once the select opens, the drain stays at VSS until
* the next auto-zero: floating, it followed the kick's fall through its
* junction with the well to -0.1 V.
XMORST   OUT           drain_reset   VSS           VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drain and group, 300 fF, in 10 ns

* ------------------------------------------------------------ gate hold
* The gate-to-well capacitance (about 20 fF) makes the gate follow the
* source by Cgg/(C_H + Cgg), which bends the transfer, and the drain's swing
* reaches the gate through about 2.5 fF of gate-drain capacitance: hence
* C_H of 30 units, which holds the gate within 1 mV over a transfer.
XMDIODE  gate          az_delayed    OUT           VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 um: at 0.5 um its leakage moved the gate 0.8 mV in a transfer at ff_hot
XCH      gate          VSS           sky130_fd_pr__cap_mim_m3_1 w=18.53 l=27.47 $ C_H, 30 units in one: about 1.03 pF at tt

* ------------------------------------------------------------ auto-zero current
* C_AZ is reset to VSS while CLAMP is high and joins the drain for AZ and
* not CLAMP, so the release current is about C*n*Vt/t (C = C_H + C_AZ,
* t = 450 ns), near 0.15 uA at every corner whatever the threshold.
* C_AZ stays at 0.8 C_H: its reset steps the gate by 0.44 of its level,
* and a smaller share left the release current set by the previous
* transfer (6.7 LSB of quadrant error at ss_cold with 8 units beside
* 36 units of C_H, 0.07 LSB with 29).
XMAZ     OUT           az_delayed    az_join       VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drain load
XMAZCL   az_join       clamp_b       az_capacitor  VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: in series with XMAZ
XMAZRST  az_capacitor  clamp_delayed VSS           VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: C_AZ to VSS in 20 ns
XCAZ     az_capacitor  VSS           sky130_fd_pr__cap_mim_m3_1 w=16.56 l=24.55 $ C_AZ, 24 units in one: about 830 fF at tt

.ends cta
