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
group that stand at VREFH until the row's transfer starts (6 x 0.8 V).

4. Characteristics
==================

The table below gives the characteristics from the sign-off run of
2026-12-19 (signoff run signoff/mbaquad.toml). Every figure comes from the
schematic with estimated wire loads; none comes from the model or an
extracted layout, since neither exists yet.

===================================  ===============  =====================  ==========
Characteristic                       Limit            Schematic              Corner
===================================  ===============  =====================  ==========
Quadrant error after the fit         2 LSB (tt)       0.81 LSB               tt
Quadrant error after the fit         3 LSB            1.29 LSB               ss_cold
Quadrant error, 8 mismatch samples   3 LSB            1.29 LSB               tt
CTA voltage gain                     1.7 to 2.05      1.84 to 1.90           all
Code move under supply ripple        1 LSB            2 LSB (missed)         ss_cold
Energy per quadrant conversion       24 pJ            17.2 pJ                tt
Bias energy per quadrant (apart)                      1.53 pJ                tt
Idle current                         1000 nA          48 to 279 nA           all
Input-referred noise (estimate)      0.5 LSB          0.020 to 0.031 LSB     all
===================================  ===============  =====================  ==========

The code scale follows from charge alone: a quadrant mean moves about 80 SAR
steps a volt of column difference (640 codes), and 1 LSB is 3.125 mV at the
DAC references. The measured CTA gain of about 1.87 rather than 2 comes from
the group tops' switch junctions and the 15 fF selector and comparator load;
full scale at the column line is therefore near 0.41 V.

The plots below were drawn by tools/plot_datasheet.py from the same
sign-off run, from the schematic.

.. image:: cta_transfer.png

.. image:: column_codes.png

5. Verification status
======================

The column converts at transistor level in ngspice at tt, ss_cold and
ff_hot, with the sequencer running in Icarus inside the same simulation.
The parts below are not built yet and stand on the pending list of the
sign-off configuration: the timed real-number model with its DNL and
agreement rows, the logic bench around the model, the OpenROAD flow of the
sequencer, the drawn core with its extracted simulation, and the planted
faults in the model, the layout, the logic and the trim table. The code
move under supply ripple is missed at ss_cold (2 LSB against 1); its
attempts are recorded in the design notes.
