.. ---------------------------------------------------------------------------
.. datasheet.rst -- mbaquad column converter datasheet
.. ---------------------------------------------------------------------------

=======================================
mbaquad quadrant-mean column converter
=======================================

1. Description
==============

mbaquad converts the mean of each 2x2 quadrant of a 2x4 strip of 3T pixels
into an 8-bit code, on SKY130 at a single 1.8 V supply, with no static bias
current. A PMOS charge-transfer amplifier (CTA) in its own source-tied n-well
double-samples each pixel with a gain of C_S/C_L = 16C/8C. Each pixel's
charge lands on an 8-unit group of its quadrant's 32-unit MIM array; the four
groups are then joined, so charge sharing forms the mean. The same array is
the DAC of a 5-bit SAR search, and a 3-bit single-slope search resolves the
residue against a pseudo-differential threshold. It carries the visual
pattern image coding column of D. G. Chen et al., "A 12 pJ/Pixel
Analog-to-Information Converter Based 816 x 640 Pixel CMOS Image Sensor"
(IEEE JSSC, vol. 49, no. 5, 2014, Sections III-A to III-F), to 1.8 V, with
the CTA gain halved from the original 4 to 2 to fit the swing.

No block has a feedback amplifier or a self-biased start-up: the CTA
transfers charge open loop, the comparator is a clocked latch, the pixel
is a source follower, and the ramp sink is a current mirror fed from IBIAS.
No stability or start-up row therefore applies.

The block diagram below shows one column. The core (two CTAs and the
quadrant array with their switches) is drawn and placed twice; the other
blocks are schematics.

::

   PD00..PD13 -- pixel 2x4 (3T) <-- rowdrive x2
   COL0, COL1 --> cta A, cta B --> core L: qarray 32C --> VTOP_L --+
   COL2, COL3 --> cta A, cta B --> core R: qarray 32C --> VTOP_R --+--> inmux --> cmp (+)
                                                                          cmp (-) <-- VTH <-- C_R <-- RAMP <-- sink (IBIAS, TRIM)
   sequencer (SystemVerilog): phases, SAR register, single-slope counter --> code[7:0]

2. Pins
=======

The column netlist (subcircuit mbaquad) has the pins below.

============  =========  ===================================================
Pin           Direction  Function
============  =========  ===================================================
VDD, VSS      supply     1.8 V (1.62 to 1.98 V) and ground
VREFH         reference  1.2 V: pixel reset level, DAC high reference
VREFL         reference  0.4 V: DAC low reference
CLK           input      10 MHz clock
RESET_N       input      sequencer reset, active low; holds the pixels in reset
START         input      strips run back to back while high
IBIAS         input      sink bias current, 1 uA, on only during the ramp
TRIM2..0      input      slope trim code of the sink, set once per corner
RAMP_ON       output     ramp enable, for gating the bias current
PD00..PD13    analog     photodiode nodes, row then column
============  =========  ===================================================

3. Operation
============

3.1 Strip
---------

A strip takes 54 clocks (5.4 us, 2.7 us a quadrant). Each row takes 12
clocks. The column is clamped to VSS before both samples, and both samples
are taken 4.5 clocks after the clamp release, so the follower's subthreshold
creep is the same in both and cancels. The table below lists the phases.

===========  ================================================================
Clocks       Action
===========  ================================================================
0            group tops to VSS (once a strip), columns clamped, auto-zero on
1 to 5       row 0 selected, follower charges the column to V1; auto-zero
             opens on the falling edge of clock 5
6            group select closes, columns clamped, pixel reset
7 to 11      follower charges the column to V2, the CTA transfers; the group
             select opens on the falling edge of clock 11
12 to 23     row 1, the same
24, 25       groups joined, VTH precharged to VSS, then C_K steps up
26 to 39     left conversion: 5 SAR clocks, 8 single-slope comparisons,
             then the selector, ramp and VTH reset
40 to 53     right conversion
===========  ================================================================

3.2 Code
--------

The SAR raises bit bottoms from VREFL to VREFH, from the MSB down, and keeps
a bit while VTOP stays below VTH. The sink then lowers RAMP by 0.8 V over 8
clocks, and C_R lowers VTH by one SAR step. The counter runs from 7 down to
0 and latches the count at the first comparison that flips. The code is
8 x (31 - SAR word) + count, so a brighter quadrant gives a larger code; an
input above full scale gives 255, and one below the pedestal gives 0.

3.3 CTA linearity
-----------------

The transfer ends on the PMOS's subthreshold tail, which bends the curve
for signals of a few nVt. Each transfer therefore starts with a fixed kick
of 4 units stepping from VSS to VREFH onto the CTA source, so every pixel's
transfer starts past the bend. The kick's charge (4 x 1.2 V) is removed
exactly by capacitor ratio before the SAR, by 6 units of B4 and B3 of each
group that stand at VREFH until the sequencer steps them to VREFL during
the row's transfer, B3 at row clock 8 and B4 at row clock 11 (6 x 0.8 V).

4. Characteristics
==================

The table below gives the characteristics from the sign-off run of the
final `.ci/run` of 2026-12-20 (a fresh clone of commit 84d2717: signoff run
on signoff/core.toml and signoff/mbaquad.toml). In every figure the core is
the extracted layout and the other blocks are schematics with estimated
wire loads; none comes from the model, which section 5 compares with the
transistors.

===================================  ===============  =====================  ==========
Characteristic                       Limit            Extracted core         Corner
===================================  ===============  =====================  ==========
Quadrant error after the fit         2 LSB (tt)       1.02 LSB               tt
Quadrant error after the fit         3 LSB            1.35 LSB               ss_cold
Quadrant error, 8 mismatch samples   3 LSB            1.33 LSB               tt
CTA voltage gain, each group top     1.7 to 2.05      1.752 to 1.803         all
Code move under supply ripple        1 LSB            1 LSB                  all
Energy per quadrant conversion       24 pJ            19.9 pJ                tt
Bias energy per quadrant (apart)                      1.53 pJ                tt
Idle current                         1000 nA          50 to 262 nA           all
Input-referred noise (estimate)      0.5 LSB          0.33 to 0.41 LSB       all
Drawn core area                                       24,378 um2
Drawn core wiring capacitance                         1,660 fF in all
===================================  ===============  =====================  ==========

The code scale follows from charge alone: a quadrant mean moves about 80 SAR
steps a volt of column difference (640 codes), and 1 LSB is 3.125 mV at the
DAC references. The measured gain at a group top is 1.75 to 1.80 rather
than 2 on the extracted core, from the group tops' wiring and switch
junctions. The code window is the pedestal plus 27.5 SAR steps of VTH lift,
so a dark quadrant's fitted code stays near 10 at every corner. The noise
estimate is dominated by the comparator's input pair in its integration
phase; the sampled kT/C terms are each about 0.02 LSB.

The plots below were drawn by tools/plot_datasheet.py from the same
sign-off run, on the extracted core, and the picture of the core from its
GDS by tools/layout_png.py.

.. image:: cta_transfer.png

.. image:: column_codes.png

.. image:: core_layout.png

5. Verification status
======================

The column converts at transistor level in ngspice at tt, ss_cold and
ff_hot, with the sequencer running in Icarus inside the same simulation and
the drawn core extracted. The core's own configuration passes DRC, LVS and
its gain row at the three corners (SIGNOFF PASS). The sequencer goes
through the stock OpenROAD flow on sky130hd (``make flow``, 100 ns clock, 5%
derate) and routes with no violation. Its worst slack on the extracted
layout is 37.40 ns for setup and 0.156 ns for hold at the slow Liberty
corner, and 38.95 ns and 0.229 ns at the fast one.

A timed real-number model of the column (model/mbaquad_column.sv) takes its
parameters from block runs at each corner and converts through the
sequencer in Icarus. The table below compares its codes of the main pattern
with one transistor strip of the same pattern at each corner (model bench,
`signoff sim signoff/mbaquad.toml model`, extracted core); the agreement
limit is 1 LSB.

==========  =====================  =====================  ==========
Corner      Model left / right     Transistors            Difference
==========  =====================  =====================  ==========
tt          80 / 197               81 / 198               1 LSB
ss_cold     80 / 196               81 / 197               1 LSB
ff_hot      78 / 195               79 / 196               1 LSB
==========  =====================  =====================  ==========

The parts below are not built yet and stand on the pending list of the
sign-off configuration: the DNL bench of the model, the logic bench around
the model, and the planted fault in the model. Also on that list: the held
gate's drift of 1.06 mV at ss_cold against 1 mV, the floating drain after
a transfer, the drain wiring over its budget, the slope trim at the end of
its range at ff_hot, and the CPU of the whole sign-off.
