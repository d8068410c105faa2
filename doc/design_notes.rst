.. ---------------------------------------------------------------------------
.. design_notes.rst -- design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
mbaquad design notes
=====================

1. Charge-transfer amplifier and array
======================================

Each failure below was met in the cta bench on the schematic, at the corner
named.

1.1 Gain 1.71 with a narrow CTA and a two-unit gate hold
   Cause: the PMOS's subthreshold slope here is 50 to 57 mV a decade
   (n near 2), so the transfer still bends at 0.06 V; at a 60 nA release
   current, removing the bend costs more pedestal than 3 SAR steps allow.
   Fix: a larger auto-zero capacitance for a higher release current, and an
   array offset exact by capacitor ratio that takes the extra pedestal off.

1.2 Gate followed the source
   Cause: the n-well is the source, so the gate-to-well capacitance (about
   20 fF) couples the gate to the source; the gate followed the source and
   widened the tail. A wider device (32 um) made it worse.
   Fix: gate hold capacitor of 20 units instead of 2, CTA width 16 um.

1.3 Auto-zero end state depended on V1
   Cause: the column edge after the clamp kicked the source about 0.1 V
   above VREFH through the minimum-size hold switch, and the release current
   varied by 14%.
   Fix: C_AZ is reset during the clamp and joins the drain only after it;
   the source hold switch is 1 um wide.

1.4 DIBL suspected first
   Cause: DIBL at L = 0.5 um is 0.007, too small to matter; the loss was the
   bend of 1.1.
   Fix: none needed beyond 1.1.

1.5 Bench started with the auto-zero high
   Cause: a PWL source holds its first value before its first point, so C_AZ
   was never reset in the first strip.
   Fix: every control of the bench starts low.

1.6 Array top floated between strips
   Cause: with AVG off in the strip's first clock, VTOP kept the last
   conversion's charge (about 16 mV) into the next averaging.
   Fix: TRST also clears VTOP.

1.7 B1 and B0 offset gates shared a node
   Cause: a typing slip joined the internal nodes of two NOR gates, so the
   offset removed 1 step instead of 4 and the SAR step read 22 mV.
   Fix: separate nodes; the pedestal and SAR-step figures of the cta bench
   caught it.

1.8 Gate drift read as coupling
   Cause: at low inputs the drain was still rising when the drift was read.
   Fix: the drift is read over a transfer of the 0.40 V strip, after the
   drain has settled.

1.9 Noise bench gate bias halved
   Cause: a 1 TOhm gate pin equals gmin, which halved the gate's DC level.
   Fix: 10 GOhm.

1.10 Noise bench measured the top's kT/C
   Cause: a 10 GHz band integrated the switches' noise on the 15 fF top load.
   Fix: the band stops at 10 MHz; the wideband figure is printed apart.

2. Logic and co-simulation
==========================

2.1 Output vector hung the simulation
   Cause: the simulator's link to Icarus carries at most 32 bits a port; a
   36-bit output vector with the code on it hung the run.
   Fix: 28 bits of controls and valid; the code leaves through the logic's
   log line.

2.2 Path to the compiled logic without its suffix
   Cause: without .vvp the link printed an error and went on with dead
   logic and exit 0.
   Fix: the full file name; the column report fails when a code is missing.
