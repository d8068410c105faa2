* -----------------------------------------------------------------------------
* rowdrive.spice -- row driver for pixel reset and select
* -----------------------------------------------------------------------------
* RESET and SELECT are logic levels, active high. RST leaves active low for
* the pixels' PMOS reset devices.

.subckt rowdrive RESET SELECT RST SEL VDD VSS

* ------------------------------------------------------------ reset line
XMRP RST RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pixel gates and 20 fF of row wire
XMRN RST RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------ select line
XMSP1 SELECTB SELECT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1 SELECTB SELECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 SEL SELECTB VDD VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four select gates and row wire
XMSN2 SEL SELECTB VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rowdrive
