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
             select opens on the falling edge of clock 11, and a latch in
             each CTA holds its drain at VSS until the next auto-zero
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

Every figure below comes from the sign-off run inside the final CI run of
2026-12-20 (a fresh clone of commit b055cd0: ``signoff run
signoff/core.toml`` and ``signoff run signoff/mbaquad.toml``). In every
column-level figure the core is the extracted layout and the other blocks
are schematics with estimated wire loads. The model rows come from the
real-number model of section 5, whose parameters come from block runs of
the same netlists; the logic rows from the sequencer and the model in
Icarus; the flow rows from the sequencer through the stock OpenROAD flow
on sky130hd.

The table below gives every row of the specification with its limit, its
worst figure, the corner of that figure and its source. The energy rows
count the supply to the analog blocks and both references; the sink bias
(1.53 pJ at tt) and the sequencer's logic are not included.

==============================  ==============  ==================  ===============  ==================
Row                             Limit           Worst figure        Corner           Source
==============================  ==============  ==================  ===============  ==================
Quadrant error, typical         2 LSB           0.09 LSB            tt               extracted core; one run of the
                                                                                     main pattern at the default
                                                                                     tolerance, where a code can move
                                                                                     by one or two with the solver's
                                                                                     tolerance and node order (design
                                                                                     notes 1.22 and 3.18), so not the
                                                                                     error to expect of other patterns
                                                                                     or runs
Quadrant error, every corner    3 LSB           2.57 LSB            ff_hot           extracted core
Quadrant error, 8 samples       3 LSB           1.38 LSB            tt sample 7      extracted core
CTA gain, each group top        1.7 to 2.05     1.749 to 1.802      ff_hot, ss_cold  extracted core
CTA gain, core configuration    1.7 to 2.05     1.749 to 1.802      ff_hot, ss_cold  extracted core
Code move under supply ripple   1 LSB           1 LSB               every corner     extracted core
Energy per quadrant             24 pJ           22.7 pJ             tt               extracted core
Idle current                    1000 nA         288 nA              ff_hot           extracted core
DNL, lowest of 40 draws         -0.9 LSB        -0.252 LSB          tt sample 24     model
DNL, highest of 40 draws        1.0 LSB         0.751 LSB           tt sample 22     model
Model against transistors       1 LSB           1 LSB               ss_cold, ff_hot  model, extracted
Logic bench failures            0               0                   tt               logic in Icarus
Unknown outputs after reset     0               0                   tt               logic in Icarus
Setup slack, slow / fast        0 ns            37.40 / 38.95 ns    Liberty corners  OpenROAD flow
Hold slack, slow / fast         0 ns            0.156 / 0.229 ns    Liberty corners  OpenROAD flow
Derate in the flow's timing     5%              5%                                   OpenROAD flow
Router violations               0               0                                    OpenROAD flow
Energy (stretch)                12 pJ           22.7 pJ (missed)    tt               extracted core
Noise (stretch, estimate)       0.5 LSB         0.41 LSB            ff_hot           extracted core
==============================  ==============  ==================  ===============  ==================

The project's own rows, which hold the covers of its design review, are
given in the table below from the same run.

===============================  ==============  ==================  ===============
Row                              Limit           Worst figure        Corner
===============================  ==============  ==================  ===============
Fitted code at zero signal       at least 1      25.5                tt
Over-range code, left / right    255             255                 every corner
Held gate drift, a transfer      1 mV            -0.77 mV            ff_hot
Pedestal on the joined top       3 SAR steps     0.83                ff_hot
Gain change, selects 1 ns early  1%              0.13%               tt
Lowest group top or drain        -100 mV         -40 mV              ff_hot
Missing codes, dnl ramp          0               0                   every sample
===============================  ==============  ==================  ===============

The code scale follows from charge alone: a quadrant mean moves about 80 SAR
steps a volt of column difference (640 codes), and 1 LSB is 3.125 mV at the
DAC references. The measured gain at a group top is 1.749 to 1.802 rather
than 2 on the extracted core, from the group tops' wiring and switch
junctions. The code window is the pedestal plus 27.5 SAR steps of VTH lift,
so a dark quadrant's fitted code stays near 25 at every corner. The worst
quadrant error, 2.57 LSB at ff_hot, is the left quadrant of the main
pattern, which holds the 0.02 V pixel near the CTA's subthreshold bend. The noise
estimate is dominated by the comparator's input pair in its integration
phase; the sampled kT/C terms are each about 0.02 LSB. The drawn core
measures 28,002 um2 and carries 1,876 fF of extracted wiring capacitance in
all.

The plots below were drawn by tools/plot_datasheet.py (``make plots``) from
the same sign-off run, and the picture of the core from its GDS by
tools/layout_png.py: the CTA transfer on the extracted core, the codes of
the fit strips and the main pattern against their references, the model's
DNL in each of the 40 draws, and the drawn core.

.. image:: cta_transfer.png

.. image:: column_codes.png

.. image:: model_dnl.png

.. image:: core_layout.png

5. Model
========

model/mbaquad_column.sv is a timed real-number model of the analog column,
for chip simulation beside the sequencer. Its logic inputs are the
sequencer's outputs of the same names and its output cmp goes to the
sequencer's cmp input; its real inputs are each pixel's column difference
V2 - V1 in volts (signal_RC), the supply and the two references. Its
parameters are read at time zero from the file named by +parameters=FILE;
data/model_tt.txt, data/model_ss_cold.txt and data/model_ff_hot.txt hold
them at the three corners (``make model-parameters``). Each group's CTA
transfer carries the pedestal and the subthreshold bend fitted to the cta
bench's six levels, the first strip after power-up carries its own CTA
offset, and the threshold drops at each of the eight slope strobes as the
sink's block run gives them. It does not follow the supply.

The table below compares its codes of the main pattern with one transistor
strip of the same pattern at each corner (model bench, same sign-off run).

==========  ==================  ==================  ==========
Corner      Model left / right  Transistors         Difference
==========  ==================  ==================  ==========
tt          95 / 212            95 / 212            0 LSB
ss_cold     93 / 209            93 / 210            1 LSB
ff_hot      92 / 209            92 / 210            1 LSB
==========  ==================  ==================  ==========

6. Verification status
======================

The column converts at transistor level in ngspice at tt, ss_cold and
ff_hot, with the sequencer running in Icarus inside the same simulation and
the drawn core extracted. The core's own configuration passes DRC, LVS and
its gain row at the three corners (SIGNOFF PASS). Five planted faults are
each caught: a row driver's select stage on the wrong input (cta_gain), one
input finger of the sink's mirror (dnl_low), the slope counter counting up
(logic_bench), one C_SS unit (the rebuilt trim table) and one unit's bottom
plate on the wrong line in the layout (LVS).

The column's configuration ends SIGNOFF PASS in the same run: every row of
the specification and every own row is met. Three items stand on its
pending list: the CTA drains' wiring of 10.1 fF against a budget of 5 fF,
the slope trim at the end of its range at ff_hot (code 7, span 1.027 of a
SAR step), and the CPU of the whole sign-off (about 117 R against 40 R).
The crossed corners of the design notes were last run on the redrawn core
for the cta bench only; the ripple, column and trim benches were not run
there again.

The first strip after power-up is a special case: the sink's held bias
starts from its leakage level, so its first ramp spans 0.83 to 0.93 of a
SAR step against 0.97 to 1.00 for later ramps (model bench's block runs at
ff_hot and tt, same sign-off run); the model carries this.
