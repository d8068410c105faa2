* -----------------------------------------------------------------------------
* pixel.spice -- 3T pixel with hard reset to VRST
* -----------------------------------------------------------------------------
* RST is active low. The photodiode itself (junction and photocurrent) is a
* bench model on PD.

.subckt pixel VDD VRST RST SEL PD COL VSS

* ------------------------------------------------------------ hard reset
* PMOS: the reset level is VRST exactly, not VDD less a threshold, so it
* follows neither the supply ripple nor the device threshold.
XMRST PD   RST VRST VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: 20 fF node, 100 ns reset

* ------------------------------------------------------------ follower
XMSF  VDD  PD  FOLLOW VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: column up to 0.7 V; l=0.35 for matching
XMSEL FOLLOW SEL COL VSS  sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row select, 1 um: small drop at the creep current

.ends pixel
