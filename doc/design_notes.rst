.. ---------------------------------------------------------------------------
.. design_notes.rst -- design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
mbaquad design notes
=====================

1. Charge-transfer amplifier and array
======================================

Each failure below was met on the schematic, in the cta bench unless
another run is named.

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

1.11 Bend still 3 LSB after the larger release current
   Cause: the tail's bend scales as nVt ln(1 + nVt C/(T I)), so a larger
   auto-zero current shrinks it only logarithmically while the pedestal and
   its spread over corners grow as fast. The whole column read 1.97 LSB at
   tt and 3.09 LSB at ss_cold, about 2.5 LSB of it the bend (column run).
   Fix: a 4-unit kick from VSS to VREFH onto the CTA source at the start of
   each transfer, removed by 6 units of B4 and B3 per group that stand at
   VREFH until the row's transfer starts (4 x 1.2 V = 6 x 0.8 V).

1.12 Kick without the array offset
   Cause: the drain rose to 1.12 V at 0.40 V, too close to the source.
   Fix: the per-row offset lines of 1.11.

1.13 Offset stepped together with the kick
   Cause: the group top dipped to -0.5 V before the kick charge arrived,
   and the off switches conducted; the gain fell to 1.67 at ff_hot.
   Fix: B3 steps at once and B4 about 100 ns later (three long NMOS in
   series discharging 4 units); 40 ns was too short at ff_hot, 150 ns
   compressed the 0.40 V point at tt. Replaced by the sequencer's offset
   lines of note 1.16.

1.14 Drain charge after the auto-zero
   Cause: after the release the drain charged to about 1 V, and that
   corner-dependent charge landed on the group.
   Fix: the drain and the selected group top go to VSS while the column
   is clamped in the transfer's first clock.

1.15 Averaging gates too slow at ss_cold
   Cause: minimum transmission gates near VTOP = 0.8 V at VDD = 1.62 V are
   about 1 MOhm; the joined top settled with a 200 ns time constant, so the
   left conversion, 200 ns after the join, read 2 to 4 codes off the right
   one for a uniform strip (column run at ss_cold).
   Fix: low-threshold gates, 1 um wide; the threshold's dummy copies follow.

1.16 Group tops at -0.31 V with the offset stepped at the kick
   Cause: a delay line of long NMOS timed the B4 step, and its delay moved
   with the corner. With both steps taken from the sequencer, B3 at the
   kick and B4 one clock later, the tops and drains still reached -0.31 V
   at every corner: in the dark the CTA brings the kick charge in at its
   subthreshold current, about 0.1 V of top a clock. A 4 um B4 driver and
   a slower B3 pull-down left -0.15 to -0.18 V.
   Fix: the offset lines come from the sequencer, B3 at row clock 8 and B4
   at row clock 11, half a clock before the select opens. The tops and
   drains stay above -0.053 V over a transfer at every corner (cta bench).
   The high drain before the B4 step compresses the 0.40 V point slightly
   (bend 0.047 step at tt).

1.17 Gate drift of 1.4 mV at ff_hot
   Cause: read over a transfer instead of outside one, the gate moved
   -1.38 mV at ff_hot; about 0.8 mV of it was leakage of the 0.5 um diode
   switch.
   Fix: a 2 um diode switch (-0.53 mV; 1 um gave -1.01 mV), at a cost of
   0.003 of gain.

1.18 Drain dip after the transfer
   Cause: once the select opens, the kick falls and the isolated drain is
   pulled to -0.16 to -0.18 V through the drain-to-well junction; the off
   selects then see about 0.18 V of gate drive through the conversion.
   On the extracted core the dip is -81 to -133 mV (sign-off run).
   Fix: a drain reset held from the select's opening to the next
   auto-zero (note 1.21).

1.19 Gate hold and kick sizes
   Cause: a gate hold of 2 units lost 0.1 of gain, because the gate
   followed the source through its gate-to-well capacitance; a kick of
   2 units (0.12 V on the source) left 0.1 SAR step of bend at the 0.02 V
   strip.
   Fix: C_H of 20 units in one MIM and a kick of 4 units (about 0.2 V).
   C_H is 30 units since note 1.20.

1.20 Gate drift of 1.06 mV at ss_cold on the extracted core
   Cause: the drain's swing reaches the held gate through its gate-drain
   capacitance. The bench reads the gate from 2 ns before the select
   closes, when the current left after the release has carried the drain
   to 0.46 V (ss_cold), to just before the select opens, when the drain
   sits at 0.72 V for the 0.40 V strip; the gate node holds about 0.8 pF.
   It was traced in copies of the bench's ss_cold deck on the extracted
   core, with one element added at a time to both CTAs: 1 fF more from
   gate to drain moved the drift from 1.05 to 1.36 mV (0.35 mV a fF,
   about 2.5 fF in all, 0.74 fF of it wiring), and 5 fF more from gate
   to source moved it by 0.06 mV. The diode switch's leakage is
   negligible at -20 C. A larger C_H is the remedy, but C_AZ has to grow
   with it: a smaller share steps the gate less at its reset, so the
   release current falls and depends on the state the previous transfer
   left. With C_AZ at 0.8 C_H the release current grows with
   C_H + C_AZ, which lifts the pedestal and turns the drift negative at
   the hot corners.

   The table below gives the attempts, with both capacitors resized in
   copies of the extracted netlist: the cta bench at each corner, the
   worst drift over tt, ss_cold, ff_hot and the two crossings of note 5.1
   (ff cold stands for ff, 1.98 V, -20 C), or over the first three where
   marked, and the column bench at ss_cold. The latch is the drain reset
   of note 1.21. C_H of 36 with C_AZ of 16, and C_H of 30 with C_AZ of 24
   and the latch, were also drawn.

   ====== ====== ===== ======= ===================== ======== ==============
   C_H    C_AZ   Latch Drift   Worst drift           Pedestal Quadrant error
                       ss_cold                       ss_cold  ss_cold
   ====== ====== ===== ======= ===================== ======== ==============
   20     16     no    1.05 mV 1.39 mV, ff cold      -1.25    0.97 LSB
   20     16     yes   not run not run               not run  1.58 LSB
   30     16     no    0.62 mV 0.82 mV, ff cold      -0.60    not run
   30     6      no    1.25 mV not run               -2.27    not run
   28     8      no    1.16 mV not run               -2.06    not run
   36     16     no    0.49 mV 0.63 mV, ff cold      -0.27    3.49 LSB
   36     16     yes   0.55 mV 0.55 mV, three        -0.04    2.46 LSB
   36     8      yes   0.78 mV 0.78 mV, three        -1.06    6.70 LSB
   36     29     yes   0.23 mV -0.92 mV, ff_hot      1.13     0.07 LSB
   32     26     yes   0.38 mV -0.83 mV, ff_hot      0.73     not run
   30     24     yes   0.48 mV -0.75 mV, ff_hot      0.46     0.80 LSB
   ====== ====== ===== ======= ===================== ======== ==============

   The drawn C_H of 30, C_AZ of 24 and latch (commit 7455b35) met every
   row of the cta bench: drift -0.42, 0.48 and -0.77 mV at tt, ss_cold
   and ff_hot and -0.89 to 0.60 mV at the six crossings, lowest gain
   1.749 at ff_hot, quadrant error 0.43, 0.76 and 0.84 LSB, energy
   23.0 pJ at tt (19.1 pJ for the old core in the same bench), idle
   current 288 nA at ff_hot. At the ripple bench's former default reltol
   its code move read 2, 1 and 1 LSB at tt, ss_cold and ff_hot (`signoff
   sim signoff/mbaquad.toml ripple --corner tt,ss_cold,ff_hot --samples
   0`), in the case with the ripple's edges a quarter clock off the clock
   edges; in copies of the ripple deck at tt, C_H of 30 and C_AZ of 24
   alone gave 3 LSB and the latch alone 2 LSB. The unchanged circuit also
   read 2 LSB at tt and ff_hot once its netlist order changed (note
   1.22), so those moves could not be told from the simulator's error.
   With the ripple bench at reltol 1e-4 (note 3.18) this core, with the
   sink of note 2.20, reads 1 LSB at every corner, and it is drawn.

1.21 Drain reset after the transfer
   Cause: note 1.18. A reset whenever both AZ and the kick are low would
   also hold the drain at VSS between the release and the select closing,
   where it rises to 0.46 V at ss_cold; by note 1.20 that adds about
   1.5 mV to the gate's change as the bench reads it (0.46 V through
   2.5 fF onto 0.76 pF), so it was not tried.
   Attempt 1: a set-reset latch in each CTA, set by the kick and cleared
   by the auto-zero, and a drain reset while neither AZ nor the kick is
   on and either CLAMP is high or the latch is set, so the drain stays at
   VSS from the select's opening to the next auto-zero (24 transistors
   more in a fifth pair row, 28,002 um2 against 24,378). At ss_cold the
   drain still fell to -72 mV at the select's opening (extracted netlist
   with the latch added): the kick fell before the reset, which rises
   through three PMOS in series, was on.
   Attempt 2: the kick's pull-down 0.5 um long, then 1 um long, so that
   the kick falls after the reset holds the drain: -46 and -36 mV at
   ss_cold. Drawn with the gate hold of note 1.20, the lowest drain over
   the whole run read -42, -42 and -39 mV at tt, ss_cold and ff_hot and
   -37 to -45 mV at the six crossings. The latch alone added 1.5 pJ a
   quadrant at ss_cold (17.8 to 19.3 pJ) and read a ripple move of 2 LSB
   at tt at the ripple bench's former default reltol (note 1.20). It is
   drawn with the gate hold; the ripple bench at reltol 1e-4 reads 1 LSB
   at every corner (note 3.18).
   Attempt 3: C_H of 30 and C_AZ of 24 without the latch leave the
   floating drain at -93 mV at ss_cold and -54 to -87 mV at the other
   corners and crossings (cta bench, netlist edit), but move the ripple
   code by 3 LSB (note 1.20).

1.22 Node names of the CTA
   Cause: renaming the CTA's internal nodes to whole words changes the
   order of the nodes in the netlists, and the column and ripple benches
   are sensitive to that order at the level of one code. With the
   schematic renamed and the layout unchanged (the same drawn core, LVS
   by topology), the cta bench gave the same figures to the last digit,
   but the ripple bench's code move read 2, 1 and 2 LSB at tt, ss_cold
   and ff_hot against the row's 1 LSB, and the column's quadrant error
   0.51, 1.31 and 0.38 LSB. Renaming the layout script's net keys too
   reordered its risers, which are placed by sorted key: on the same
   circuit the pedestal moved from -1.25 to -0.73 SAR steps and the drift
   from 1.06 to 1.24 mV at ss_cold (cta bench).
   Fix: the names are whole words, drawn with the gate hold of note 1.20,
   whose figures were read after the rename, and the ripple bench decides
   at reltol 1e-4 (note 3.18). Open: the layout script still places its
   risers in the order of its net keys.

2. Conversion path
==================

2.1 Comparator output never flipped at 0.5 mV
   Cause: the NAND latch sat on the regenerating nodes and loaded them
   unequally by its held state.
   Fix: equal inverters first, then a NOR latch.

2.2 Ramp started 12 to 22 ns late
   Cause: with the bias gated off, the mirror's diode gate decayed by
   0.3 V between ramps, and the span at ss_cold fell to 0.95 of a step.
   Fix: the bias is held on the gate by a switch that opens with EN.

2.3 Mirror ratio moved by 2% at ss and ff
   Cause: unequal cascode widths took the kit's width-dependent shift.
   Fix: identical fingers on both sides.

2.4 Trim range too narrow
   Cause: 17 base units gave a range of 1.36, and ff_hot's code 7 still
   read 1.044.
   Fix: 15 base units and a 4:6 mirror, a range of 1.41.

2.5 Idle current of 530 nA at ff_hot
   Cause: minimum-length PMOS switches leak about 40 nA an um there.
   Fix: switching PMOS of the conversion path at l = 0.3 um.

2.6 Comparator offset sigma of 11 mV
   Cause: minimum latch devices.
   Fix: latch at l = 0.3 um and 2 um2 input devices, about 7.5 mV.

2.7 Right quadrant 4 codes below the left at ss_cold
   Cause: the RAMP reset switch (1 um, 0.3 um long) took about 200 ns to
   bring RAMP back to VREFH after the left ramp, so RAMP was still rising
   when the VTH precharge let go for the right conversion, and C_R carried
   14 mV onto VTH (column run at ss_cold, VTH probed at each comparison).
   Fix: a 4 um minimum-length reset switch, which settles within the
   precharge clock.

2.8 Left quadrant 9 codes below the right in one mismatch sample
   Cause: the selector's left NMOS drew a threshold 78 mV high (+3.1
   sigma at 0.42/0.3 um). Both comparator inputs drop about 130 mV at the
   strobe and recover through the selector and its copy in vth while the
   latch resolves, so the switch's resistance is part of the comparator's
   offset: left conversions saw a threshold 27 mV above the right ones
   (column run at tt, sample 2; inputs of each block compared left against
   right, and the swap of the selector's inputs moved the offset to the
   right quadrant).
   Fix: selector gates and their copies in vth 2 um wide.

2.9 Threshold moved with the supply
   Cause: each strobe kicked both comparator inputs 56 to 78 mV in common
   mode, and the VTH path was no replica of the array-top path (no
   averaging gates in series, a selector copy with its gates on the rails,
   a far stronger C_K bottom switch), so the two inputs recovered at
   different speeds. At ss_cold the threshold moved -6.5 mV for 50 mV of
   supply (threshold bench outside the sign-off, reltol 1e-4).
   Fix: VTH built of the array-top path's own parts (four groups with
   resets, selects and averaging gates, C_K lines driven as the bit lines,
   an inmux instance as the selector copy) and a comparator input pair of
   1 um2 in place of 2 um2, which halves the kick. The shift is +0.07 mV
   at ss_cold (same run).

2.10 Threshold search never flipped
   Cause: a linear 16 mV ramp over 64 strobes took 218 s and never crossed
   the old path's threshold, which sat above 6 mV at ss_cold.
   Fix: a halving search over 9 strobes on a bench integrator, 45 to 50 s.

2.11 Threshold read through the solver's error
   Cause: at the default reltol the threshold read 0.5 to 1.9 mV off, and a
   trial pair showed a -7.3 mV shift that reltol 1e-4 reduced to 0.07 mV.
   Fix: reltol 1e-5 in the threshold bench. The column and ripple benches
   run at the default reltol, where a code can move by a fraction of an
   LSB for numerical reasons alone.

2.12 Dark-end window moved the wrong way
   Cause: more C_K units stepping from VSS raise VTH, and a higher VTH
   lowers the codes, since the SAR keeps a bit while the top is below VTH.
   Fix: units taken off the VSS step.

2.13 Selector copy shared no charge
   Cause: the copy's gate was closed for good, so VTH never took the charge
   sharing that the comparator input takes when the selector closes.
   Fix: an inmux instance selected with the threshold step.

2.14 Dark end clipped on the extracted core
   Cause: with a lift of 29.5 SAR steps, set on the schematic, the fitted
   code at zero signal was -4.9, -5.0 and -8.4 at tt, ss_cold and ff_hot on
   the extracted core, whose array top carries wiring that the VTH replica
   does not (column bench).
   Fix: a lift of 27.5 steps (a 4-unit line held at VREFL, a 2-unit line
   stepping): +10.9, +12.0 and +9.3 codes. The left main quadrant then
   reads one code below its fitted value at tt (79 against 80.4), at the
   boundary of a SAR step, and the quadrant error rose from 0.41 to 1.42
   LSB at tt and from 0.77 to 1.77 LSB at ss_cold (limits 2 and 3). The
   step boundary is left for the DNL bench of the model.

2.15 Single-slope span spread by the sink's mismatch
   Cause: the dnl bench missed dnl_high (+1.50 LSB, 4 of 40 samples above
   +1.0): the span over a SAR step ranged from 0.835 to 1.090 (sigma
   5.6 %), and where it was short the count-0 code widened to about 2
   codes. The mirror's long fingers (0.5/4 um) sat in triode at 60 mV
   under short fingers (0.8/0.5 um) in weak inversion (gm/Id 20 /V), and
   the 6:4 ratio's sigma was 5.5 % at tt (2.7 % with the short fingers'
   mismatch left out). A MIM unit's sigma is 0.12 % in the kit, so
   C_SS, C_R and the trim units add little.
   Fix: long fingers 0.5/20 um (the longest the kit models) at 0.27 to
   0.31 V of overdrive, short fingers 1.2/0.5 um. The ratio's sigma is
   1.2 %, and the output current moves 1.5 % over the ramp's swing (4.6 %
   before) and stays saturated down to 0.3 V at every corner. The long
   fingers' channel charge makes the held gate dip 70 to 85 mV at each ramp
   end (33 to 44 mV before), and the short output fingers' gate charge at
   enable starts the ramp 11 ns late at tt, 14 ns at ss_cold (2.5 and
   3 ns before); wider short fingers match better and start later.

   The table below gives the ratio's sigma (DC run of the sink alone with
   the kit's mismatch, 40 seeds, tt, RAMP held at 0.8 V) and the ramp's late
   start (dnl_ramp.sp without mismatch at the trim code, linear fit over
   300 to 700 ns of the ramp). Both are exploration runs outside the
   benches.

   ============ ============ ============= ===========
   Long (um)    Short (um)   Ratio sigma   Late start
   ============ ============ ============= ===========
   0.5 / 4      0.8 / 0.5    5.5 %         2.5 ns
   0.5 / 12     0.8 / 0.5    2.7 %
   0.5 / 20     0.8 / 0.5    1.9 %         7.1 ns
   0.5 / 20     1.2 / 0.5    1.2 %         10.6 ns
   0.5 / 20     1.6 / 0.5    1.0 %         14.2 ns
   ============ ============ ============= ===========

   The trim table (`make trim`) keeps its codes and reads tt 4 (0.992),
   ss_cold 1 (0.980) and ff_hot 7 (1.029), against 1.006, 1.007 and 1.046
   before. The dnl bench over 40 samples (`signoff sim
   signoff/mbaquad.toml dnl --corner tt --samples 40 -j 3`) reads dnl_max
   0.25 to 0.75 LSB (sample 12), dnl_min -0.127 LSB at worst and no missing
   code; the span over a step ranges from 0.937 to 0.997 (sigma 1.4 %).
   The column at tt (`signoff sim signoff/mbaquad.toml column --corner tt
   --samples 0`) reads a quadrant error of 1.30 LSB (1.02 before, the same
   run of the old sink), energy 19.6 pJ and a dark end of 10.4 codes; the
   main codes moved to 79 / 196 from 80 / 198. At ss_cold and ff_hot
   (the same command) the quadrant error reads 0.39 and 0.36 LSB, the dark
   end 10.4 and 8.8 codes. The idle bench at ff_hot reads 262 nA, as
   before.

2.16 First ramp after power-up read from another held bias
   Cause: the model bench missed model_agreement after note 2.15 (2 LSB
   at tt, 3 at ff_hot). The column's bridges drive every control low at
   the operating point, so the sink's held bias floats at its leakage
   level there (0.60 V at tt, 0.19 V at ff_hot) and keeps it until the
   first ramp, 3.25 us later. The conversion block run started its
   controls from half the supply, which let half the bias current through
   the diode switch: the bias started at 0.73 V at tt and stood at 0.67 V
   at the first ramp. With 100 um2 of long-finger gate on the bias the
   strip's first ramp started 104 ns late at tt and 262 ns at ff_hot,
   against 57 and 59 ns in the block run, so the model's first ramp fell
   faster than the strip's. The later ramp matched within 0.02 mV at each
   strobe at both corners.
   Fix: the conversion block run starts every control low at the operating
   point, as the bridges do; its first ramp now falls as the strip's
   (table). The sink is unchanged, so dnl and the trim table are too.

   The table below gives the first ramp's drop of VTH at slope strobes 1, 2,
   4 and 8 (1 ns before the strobe) in the strip (exploration copy of
   model_column.sp with VTH saved) and in the block run, before and after
   the fix.

   ======== ================== ================== ==================
   Corner   Strip (mV)         Block before (mV)  Block after (mV)
   ======== ================== ================== ==================
   tt       0.87 2.95 8.38     1.74 4.17 9.72     0.86 2.95 8.38
            19.65              21.00              19.67
   ff_hot   -0.07 -0.07 3.87   1.74 4.18 9.82     -0.09 -0.09 3.86
            15.29              21.32              15.28
   ======== ================== ================== ==================

   With this fix alone the model bench read the left codes 80 / 80 at tt,
   80 / 80 at ss_cold and 76 / 75 at ff_hot (model / transistors), but the
   right ones 197 / 199 at tt: there the strip's comparator flipped at the
   first slope strobe with -2.26 mV on its input 1 ns before the strobe
   (threshold -0.50 mV), and the strobe's kick on its input varied from
   0.4 to 3.1 mV between like strobes of the same ramp at the default
   reltol, as in note 2.11. The transistor strip now runs at the block
   runs' reltol of 1e-5 (about four times its CPU); the same strip then
   reads 198.

   The model bench (`signoff sim signoff/mbaquad.toml model --corner
   tt,ss_cold,ff_hot --samples 0 -j 3`) reads, model / transistors: tt
   80 / 80 and 197 / 198, ss_cold 80 / 80 and 196 / 197, ff_hot 76 / 77
   and 195 / 195; model_agreement 1 LSB at each corner. The first ramp
   spans 0.86, 0.78 and 0.67 SAR steps, the later one 0.98, 0.98 and 1.00.

   The dnl bench (`signoff sim signoff/mbaquad.toml dnl --corner tt
   --samples 40 -j 3`) reads dnl_max 0.25 to 0.75 LSB, dnl_min -0.127 LSB
   at worst and no missing code, as before. The column at tt (`signoff
   sim signoff/mbaquad.toml column --corner tt --samples 0`) reads a
   quadrant error of 1.30 LSB, as before.

   In the product the first strip after power-up still converts its left
   quadrant with a ramp that starts 100 to 260 ns late (span 0.67 to 0.86
   steps); the sink's slow held bias is not mended here.

2.17 Strong-inversion mirror moved the ripple code at ff_hot
   Cause: with the mirror of note 2.15 the ripple bench's quarter-clock
   case moved the left code by 2 LSB at ff_hot (sign-off run of the CI
   of commit 51159d9; 1 LSB at tt and ss_cold), against 1 LSB at every
   corner with the old mirror. The left conversion is the first ramp of
   the strip, which starts from the held bias after its 70 to 85 mV dip;
   the cause inside the sink was not isolated.
   Fix: the sink went back to the 0.5/4 um long and 0.8/0.5 um short
   fingers, with its trim table, so supply_ripple holds again, and
   dnl_high is missed again (+1.50 LSB at tt sample 22, 4 of 40 samples
   above +1.0, `signoff sim signoff/mbaquad.toml dnl --corner tt --samples
   40`) and stands on the pending list. The bench changes of note 2.16
   stay: the conversion block run starts its controls low and the
   transistor strip runs at reltol 1e-5. With them and the old mirror the
   model bench reads, model / transistors, tt 80 / 81 and 197 / 198,
   ss_cold 80 / 80 and 196 / 197, ff_hot 78 / 79 and 195 / 196
   (model_agreement 1 LSB at each corner; `signoff sim
   signoff/mbaquad.toml model --corner tt,ss_cold,ff_hot --samples 0`). A
   mirror that matches without a slow held bias is the next attempt.

2.18 Ripple code move of note 2.17 traced outside the sink
   Cause: two exploration copies of the ripple bench at ff_hot saved the
   sink's held bias, RAMP, VTH, the comparator's input, clock and output,
   one with the mirror of note 2.15 and one with the 0.5/4 um mirror. They
   read the sign-off codes again: 2 LSB with the mirror of note 2.15
   (quarter case, left 82 against 80) and 1 LSB with the old one. In
   strips 1 to 5 of both runs the ramp's drop 800 ns after its start
   agrees with the clean strip's within 0.4 mV of 763 and 776 mV (0.005 of
   a single-slope step), and the held bias before each ramp within 0.8 mV,
   so the ripple does not move the sink. In the quarter case the left
   conversion's comparator input stands 2.4 mV (0.77 LSB) above the clean
   strip's from the first SAR comparison on, while RAMP is still held at
   VREFH, with either mirror: the shift comes from the front end. The
   second code came from the comparator, which flipped at a slope strobe
   with -1.84 mV on its input (1 ns before the strobe) where the clean
   strip had stayed low at -1.34 mV. Over the slope strobes of strips 1 to
   5 in both runs the comparator flipped with inputs from -2.37 mV up and
   stayed low with inputs up to -1.00 mV, so at the bench's default reltol
   its decision wanders over about 1.4 mV (0.45 LSB) near the threshold
   (note 2.11). Where a mirror puts a residue inside that band, the 0.77
   LSB shift can read as two codes.
   Fix: none in the sink. The held bias of note 2.15 did recover slowly
   (12 mV short of its level 100 ns into the ramp at ff_hot), which the
   next note avoids.

2.19 Long fingers of intermediate length (second attempt at dnl_high)
   Cause: dnl_high needs a ratio sigma near 2 %, and the 0.5/20 um long
   fingers of note 2.15 put 100 um2 of gate on the held bias, whose
   recovery after each ramp-end dip was slow. Once the long fingers are
   longer than about 8 um the short fingers' mismatch dominates: at
   0.5/12 um long fingers, 0.8/0.5 um short ones leave 3.0 % and 0.8/1.0
   um ones 1.9 %.
   Fix: long fingers 0.5/12 um (60 um2 of gate on the held bias) and short
   fingers 0.8/1.0 um.

   The table below gives the ratio's sigma and its change with the output
   voltage (one DC run at tt of 40 copies of the mirror, each with its own
   draws, RAMP at 0.8 V, two seeds; ratio at 0.3 V against 0.8 V at tt
   and ss_cold). These are exploration runs outside the benches.

   ============ ============ ============= =================
   Long (um)    Short (um)   Ratio sigma   Ratio at 0.3 V
   ============ ============ ============= =================
   0.5 / 4      0.8 / 0.5    5.9 %         -3.5 %, -3.5 %
   0.5 / 8      0.8 / 0.5    3.9 %
   0.5 / 12     0.8 / 0.5    3.0 %         -2.0 %, -2.0 %
   0.5 / 8      0.8 / 1.0    2.4 - 2.6 %   -2.3 %, -2.4 %
   0.5 / 12     0.8 / 1.0    1.8 - 2.0 %   -1.9 %, -2.0 %
   0.5 / 12     0.8 / 2.0    1.4 - 1.6 %   -1.6 %, -1.6 %
   0.5 / 12     1.2 / 1.0    1.3 - 1.5 %   -1.5 %, -1.6 %
   0.5 / 16     0.8 / 1.0    1.5 - 1.6 %   -1.6 %, -1.7 %
   0.5 / 20     1.2 / 0.5    1.4 %
   ============ ============ ============= =================

   The trim table (`make trim`) keeps its codes: tt 4 (0.995), ss_cold 1
   (0.993), ff_hot 7 (1.032). The dnl bench (`signoff sim
   signoff/mbaquad.toml dnl --corner tt --samples 40 -j 3`) reads dnl_max
   0.25 to 0.87 LSB (sample 22), dnl_min -0.25 LSB at worst and no missing
   code; the span over a step ranges from 0.926 to 1.010 (sigma 1.9 %).
   The model bench (`signoff sim signoff/mbaquad.toml model --corner
   tt,ss_cold,ff_hot --samples 0`) reads, model / transistors, tt 80 / 80
   and 197 / 198, ss_cold 80 / 80 and 196 / 197, ff_hot 77 / 78 and
   195 / 195 (model_agreement 1 LSB at each corner); the first ramp spans
   0.93, 0.89 and 0.83 SAR steps (0.86, 0.78 and 0.67 with the old
   mirror), the later one 0.98, 0.99 and 1.01. The column at tt reads a
   quadrant error of 0.90 LSB, 19.0 pJ and a dark end of 11.0 codes; the
   idle bench at ff_hot 262 nA and over-range codes 255 / 255.

   The ripple bench (`signoff sim signoff/mbaquad.toml ripple --corner C
   --samples 0`) reads 1 LSB at tt and ss_cold and 2 LSB at ff_hot, in
   the strobe case's left conversion. There the fourth SAR comparison had
   +1.74 mV on the comparator's input and decided low, because the
   supply's edge 2 ns after the strobe fell inside the comparator's
   regeneration (3 ns at that input at ff_hot); the clean strip decided
   high at +1.66 mV. RAMP stood at VREFH throughout, so the sink took no
   part. An exploration copy of the same deck at reltol 1e-5 reads 1 LSB
   at ff_hot (aligned -1 / -1, quarter 0 / +1, strobe 0 / 0), with that
   comparison at +1.26 mV deciding high. The held bias at ff_hot dips
   67 mV at each ramp end (44 mV with the old mirror, 85 mV with that of
   note 2.15) and stands 3 mV short of its level 100 ns into the ramp
   (0 and 12 mV).

2.20 Wider short fingers (third attempt at dnl_high)
   Cause: the mirror of note 2.19 left dnl_high only 0.13 LSB of margin,
   and its short fingers still carried most of the ratio's mismatch.
   Fix: short fingers 1.2/1.0 um over the same 0.5/12 um long fingers,
   ratio sigma 1.3 to 1.5 % (table of note 2.19). The output stays
   saturated down to 0.3 V (ratio 1.5 to 1.6 % low there at tt, ss_cold
   and ff_hot). The wider output fingers take more charge from the held bias
   at enable, so the ramp starts later.

   The table below gives the held bias and the ramp's start at tt
   (exploration copy of dnl_ramp.sp without mismatch at the trim code,
   the second ramp; linear fit over 300 to 700 ns of the ramp).

   ================== ============ ================= ===========
   Mirror             Dip (mV)     Short at 20 ns    Late start
   ================== ============ ================= ===========
   0.5/4, 0.8/0.5     37.5         5.5 mV            2.5 ns
   0.5/12, 0.8/1.0    59.3         24.3 mV           9.8 ns
   0.5/12, 1.2/1.0    65.3         32.2 mV           14.6 ns
   ================== ============ ================= ===========

   The trim table keeps its codes: tt 4 (0.989), ss_cold 1 (0.987),
   ff_hot 7 (1.026, within the 3 % of the design review's DR-8). The dnl
   bench reads dnl_max 0.37 to 0.75 LSB (sample 12), dnl_min -0.25 LSB
   at worst and no missing code; the span over a step ranges from 0.938
   to 0.996 (sigma 1.3 %). The model bench reads the same codes as in note
   2.19 (model_agreement 1 LSB at each corner); the first ramp spans 0.93,
   0.89 and 0.83 SAR steps. The column at tt reads a quadrant error of
   1.36 LSB, 19.5 pJ and a dark end of 9.7 codes; the idle bench at
   ff_hot 262 nA and over-range codes 255 / 255. Both planted sink faults
   still apply: sink_finger_missing reads dnl_low -1 LSB and 27 missing
   codes (`signoff sim` of the dnl bench on a patched copy, 2 samples),
   and slope_unit_slip moves the trim table to tt 5, ss_cold 2 and
   ff_hot 7 at 1.072 (`python3 tools/trim_table.py` on a patched copy).

   The ripple bench reads 1 LSB at tt and ss_cold and 2 LSB at ff_hot:
   clean left code 79, quarter and strobe cases 81 on the left, strobe
   case -2 on the right. An exploration copy at reltol 1e-5 reads 1 LSB
   (clean left 80; aligned 0 / -1, quarter +1 / 0, strobe 0 / 0), the
   quarter case's left input again 2.5 mV above the clean strip's from
   the first SAR comparison on.

   Both mirrors of notes 2.19 and 2.20 meet dnl_high and hold every other
   bench but the ripple bench at ff_hot at its former default reltol,
   whose move comes from the front end and the comparator (note 2.18).
   The ripple bench now decides at reltol 1e-4 (note 3.18), where this
   mirror reads 1 LSB at every corner, so the sink keeps it.

3. Logic, benches and sign-off
==============================

3.1 Output vector hung the simulation
   Cause: the simulator's link to Icarus carries at most 32 bits a port; a
   36-bit output vector with the code on it hung the run.
   Fix: 28 bits of controls and valid; the code leaves through the logic's
   log line. The four row offset lines of note 1.16 later filled the port to
   its 32 bits.

3.2 Path to the compiled logic without its suffix
   Cause: without .vvp the link printed an error and went on with dead
   logic and exit 0.
   Fix: the full file name; the column report fails when a code is missing.

3.3 Sign-off goal on a bench figure
   Cause: a goal bounding column.left_right_offset_lsb failed, because
   sign-off goals read only the figures of rows.
   Fix: the goal was dropped; the column report still prints the figure.

3.4 Committed trim table went stale
   Cause: widening the selector changed the trim bench's span ratios while
   data/trim.csv kept the old ones; the rebuilt check failed in a clean run.
   Fix: the table was regenerated from the same tree (codes unchanged).

3.5 Fit strip clipped at ff_hot
   Cause: the bench's photocurrent gave 0.44 V on the column at ff_hot for
   the 0.34 V fit strip (lower junction capacitance), which coded 255.
   Fix: the light is scaled at each corner so that the 0.34 V strip gives
   0.34 V on the column (column run, column-line record).

3.6 Over-range strip inside the range
   Cause: at a gain near 1.8 to 1.9 full scale at the column is near
   0.41 V, so a 0.40 V strip coded about 250 instead of 255.
   Fix: the over-range strip is 0.46 V.

3.7 Light keyed by the supply
   Cause: the photodiode's light was chosen by the supply, so a crossed
   corner such as ff at 1.62 V took the slow corner's light, and its
   0.34 V fit strip would have coded near 255.
   Fix: the light is keyed by the process, read from the kit's threshold
   shift of the follower's device; tt, ss_cold and ff_hot keep their
   scales.

3.8 Simulator options gave no free speed
   Cause: a column strip costs about 0.6 R, and about 70% of its time
   points sit in the first 5 ns after each clock edge, where the logic's
   edges and the switch drivers set the step, not the error tolerances.
   Options that cut points moved figures (table below).
   Fix: the defaults stay; the CPU was cut by fewer strips and fewer
   devices.

   The table below gives the column bench at tt on the schematic (four
   strips, `signoff sim` of a copy of the deck with one change each) in
   accepted time points and its figures. Seconds are not compared, since
   the runs shared the machine with others.

   ========================= ======== ================ ============ =========
   Change                    Points   Main codes L/R   Error (LSB)  Energy
   ========================= ======== ================ ============ =========
   none                      18,203   67 / 188         0.814        17.19 pJ
   maximum step 20 ns        15,306   67 / 188         0.887        16.98 pJ
   reltol 2e-3               15,633   67 / 189         0.217        16.24 pJ
   method gear               22,284   67 / 188         0.378        16.79 pJ
   trtol 10                  18,203   67 / 188         0.814        17.19 pJ
   logic edges 1 ns          18,371   67 / 189         0.217        16.96 pJ
   ========================= ======== ================ ============ =========

3.9 Comparator noise read at a latched point
   Cause: the first .noise estimate of the comparator took its operating
   point with the clock high and both inputs equal; the latch settled to
   one side there, so the input's gain was small and the input-referred
   noise read 4.2 LSB.
   Fix: the integration phase, with the latch outputs held at VDD as just
   after reset; 0.24 LSB at tt (noise bench, schematic).

3.10 Clean strip first in the ripple bench
   Cause: to save a strip the clean main pattern was moved into the first
   strip after reset, lit inside its first clock. Every rippled case then
   read 1 to 2 codes below it at tt and ss_cold (sign-off run on the
   extracted core), mostly of one sign, so the first strip after reset
   reads about one code apart from later ones.
   Fix: back to a dark first strip and the clean main pattern in strip 1.
   The column bench keeps its low fit strip first; its fit takes up a
   constant part of such an offset.

3.11 Circuit fault in a drawn block
   Cause: the planted fault group_select_slip patched the quadrant array's
   schematic, but the column's configuration simulates the extracted core,
   so the patched schematic no longer matched the layout, the cta bench
   lost its probes of the group tops, and no item went from pass to fail.
   Fix: the circuit fault moved to a block that stays schematic and feeds
   the core in the cta bench, the pixels' row driver
   (select_polarity_slip); a slip in the drawn core is the layout fault's
   part, caught by LVS.

3.12 Half-nanosecond step in the cta bench
   Cause: the cta bench ran with a 0.5 ns maximum step, so its eight short
   strips took 48,000 time points and about as long as the reference run;
   with its fault reruns and the drawn core's configuration it was about a
   seventh of the sign-off's CPU.
   Fix: a 2 ns step. At tt on the extracted core (`signoff sim
   signoff/mbaquad.toml cta --corner tt --samples 0`, one change each) the
   figures below moved by less than the bench resolves; 5 ns moved the
   pedestal and the 0.02 V transfer point by 2.4 mV and was not taken.

   The table below compares the three steps in analysis time and figures.

   ================ ======== ========= =========== ========== ===========
   Step             Seconds  Gain max  Pedestal    Gate drift Transfer 2
   ================ ======== ========= =========== ========== ===========
   0.5 ns           81.8     1.7830    -1.046      0.521 mV   3.99 mV
   2 ns             34.7     1.7850    -1.067      0.522 mV   4.13 mV
   5 ns             18.8     1.7846    -0.986      0.538 mV   6.40 mV
   ================ ======== ========= =========== ========== ===========

   The simulator's device bypass (option bypass=1) on the 2 ns deck cut
   a further 24% but moved the 0.02 V and 0.06 V transfer points by 3.4
   and 2.2 mV, so it stays off.

3.13 Range bench for two strips
   Cause: the dark and over-range strips ran in a bench of their own at
   three corners, while the ripple bench already opens with a dark strip
   and the idle bench converted one dark strip before its clock stopped.
   Fix: the ripple bench prints its dark strip's codes, the idle bench's
   strip is the over-range strip (lit inside its own first clock), and the
   range bench is gone. The rows over_range and over_range_right read the
   idle bench.

3.14 Model two codes off the transistors
   Cause: the first model fit missed the transistor strip by 2 LSB at tt.
   At the default tolerance the cta and conversion block runs read the
   VTH start level 0.9 mV off, and the column differences were read at the
   sampling edges, where the auto-zero release moves the column by about
   1.4 mV.
   Fix: the cta and conversion block runs at reltol=1e-5, and the column
   differences read 1 ns before the sampling edges in both the cta run and
   the transistor strip (model bench, signoff sim at each corner).

3.15 First strip after power-up
   Cause: the transistor strip of the model bench is the first after
   power-up, and its row 0 reads 4 to 9 mV apart from later strips: its
   auto-zero starts from the power-up gate, while the block runs started
   every control low.
   Fix: the model takes one offset a group for the first strip, measured
   at mid-scale in the cta block run, whose controls start at half the
   supply as the column's logic bridges do at power-up. It moves by about
   1 mV with the other pixels of the strip, so the model still reads one
   code low on every quadrant.

3.16 Dnl bench against a renamed model parameter
   Cause: the dnl bench was written against a model that read a
   first-strip slope a group; the model dropped it, and the bench's
   parameter file then stopped the model with an unknown parameter.
   Fix: the bench no longer writes it; the model stops on any unknown or
   missing parameter, so such a slip fails loudly.

3.17 Tolerance of the model bench's transistor strip
   Cause: the strip runs at reltol 1e-5 (note 2.16) and takes about 300 s
   a corner, three times the same strip at the default tolerance, and a
   third of the sign-off's CPU with its block runs. Looser tolerances and
   other options were measured on the strip alone, and none gave the 1e-5
   strip's codes at every corner more cheaply.
   Fix: reltol 1e-5 stays. The strip now stops at the end of its strip
   (5.6 us); it ran two clocks of the next strip after the last code,
   because the deck holds start high. The time points before the new
   stop are those of the old run, so the codes and column differences are
   unchanged, and the strip takes about 3.5 % less.

   The table below gives the strip at each change: analysis time,
   accepted time points, the transistor codes, the model's codes on that
   strip's column differences (with the corner's parameters of the final
   CI run), and the comparator's input 1 ns before the first SAR strobe
   against the 1e-5 strip. The runs used exploration copies of the
   expanded deck of the final CI run, with the comparator's nodes saved,
   run directly by ngspice two at a time beside other runs, so seconds
   compare only roughly.

   ========= ============= ======== ======== ============ ============ ==========
   Corner    Change        Seconds  Points   Transistors  Model        Input (mV)
   ========= ============= ======== ======== ============ ============ ==========
   tt        reltol 1e-5   331      20,792   81 / 198     80 / 197     0
   tt        itl4 30       269      20,792   81 / 198     80 / 197     0
   tt        reltol 1e-4   181      11,205   81 / 198     80 / 197     +0.20
   tt        reltol 1e-3   106      5,928    81 / 198     80 / 197     +0.64
   ss_cold   reltol 3e-6   423      28,935   80 / 197     80 / 196     -0.05
   ss_cold   reltol 1e-5   290      20,990   80 / 197     80 / 196     0
   ss_cold   trtol 20      299      20,990   80 / 197     80 / 196     0
   ss_cold   trtol 70      306      20,990   80 / 197     80 / 196     0
   ss_cold   itl4 30       276      20,990   80 / 197     80 / 196     0
   ss_cold   reltol 3e-5   205      15,588   81 / 197     80 / 196     +0.17
   ss_cold   reltol 1e-4   163      11,304   81 / 197     80 / 196     +0.14
   ss_cold   reltol 1e-3   101      5,914    81 / 197     80 / 196     +0.11
   ff_hot    reltol 1e-5   289               79 / 196     78 / 195
   ff_hot    reltol 1e-4   186      10,916   79 / 196     78 / 195
   ========= ============= ======== ======== ============ ============ ==========

   The ff_hot strip at 1e-5 is the final CI run's (seconds from its log).
   The changed rows keep reltol 1e-5 except where the change is reltol.

   At ss_cold the left conversion decides at the seventh slope strobe
   within about 0.1 mV (0.04 LSB) of the comparator's threshold. One
   nanosecond before that strobe the input read -0.752 mV at 1e-5 and did
   not flip; it read -0.652 and -0.600 mV at 1e-4 and 3e-5, and -0.762 mV
   at 1e-3, and flipped each time, so the left code reads 81 instead of 80.
   At 3e-6 it read -0.781 mV and did not flip, so the 1e-5 strip stays
   within 0.05 mV of a tighter one and remains the reference. The looser
   tolerances shift the array top already before the SAR begins, in the
   sampling and transfer phases; at 1e-3 the decision itself moves too,
   with the input unchanged. Half a nanosecond and 1 ns after each slope
   strobe the comparator's differential input had moved alike at 1e-3, 1e-4
   and 1e-5 at tt, within 0.15 mV; 0.2 ns after it, on the clock's edge,
   the reading scatters by 1 to 3 mV between like strobes at every
   tolerance, 1e-5 included, because it falls between time points. The
   model_agreement figure would hold at 1 LSB with any of these strips, but
   a strip whose codes move with the tolerance is no reference for the
   model, so none of them was taken.

   No option loosens the time step apart from reltol. ngspice sets trtol
   to 1 in a circuit with XSPICE devices (its log says so), so trtol 20
   and 70 gave the same points as the default. itl4 30 gave the same
   points too, so no step is cut by a Newton failure. reltol cannot be
   set for part of a transient: on a test deck, an option command between
   a stop and resume left the time points of the first tolerance. With
   KLU at 1e-5 the strip stepped at about 0.2 ns and had reached 3.47 us
   of 5.8 us after 540 s; it was stopped.

   Commands: `ngspice -b column.sp` in each copy's folder, with
   `.option reltol=...` (and trtol, itl4 or klu) in place of the deck's
   and `rusage tranpoints` after the transient; the model codes from the
   model run top with the CI run's parameters.txt and the strip's eight
   differences. After the fix the model bench at tt (`signoff sim
   signoff/mbaquad.toml model --corner tt --samples 0 -j 1`) prints every
   figure of the final CI run unchanged (codes, model / transistors,
   80 / 81 and 197 / 198, the same column differences and parameters); its
   strip saved 16,008 rows against 16,567 and took 260 s against 299 s.
   At ss_cold and ff_hot (the same command, `--corner ss_cold,ff_hot`) the
   figures are unchanged as well (80 / 80 and 196 / 197, 78 / 79 and
   195 / 196, model_agreement 1 LSB), with 15,993 rows against 16,586 and
   15,670 against 16,211.

3.18 Ripple bench decided by the solver's error
   Cause: at the default reltol (1e-3) the comparator's decisions within
   about 2 mV of its threshold wander over about 1.4 mV (note 2.18), and
   the quarter-clock case carries a true shift of about 0.8 LSB on the
   left quadrant. The code move therefore read 1 or 2 LSB by the solver's
   error alone: the unchanged circuit read 2 LSB at tt and ff_hot with
   its CTA nodes renamed (note 1.22), and the sinks of notes 2.19 and 2.20
   and the gate hold of note 1.20 read 2 LSB where the same decks at
   reltol 1e-5 read 1 LSB.
   Fix: the ripple deck runs at reltol 1e-4, about twice the time of the
   default (949 to 1,123 s a corner against 441 to 480 s, beside other
   runs; 1,143 to 1,183 s in the final CI run of commit b055cd0). Its
   time-out is 195 minutes, three times the longest run scaled to a
   machine 3.24 times slower.

   The table below gives the code move at each corner at reltol 1e-4
   (`signoff sim signoff/mbaquad.toml ripple --corner tt,ss_cold,ff_hot
   --samples 0`), with the sink of note 2.20 alone and with it and the
   core of notes 1.20 to 1.22; the clean codes are left / right.

   ================= ========= ================ ==================
   Tree              Corner    Clean codes      Code move (LSB)
   ================= ========= ================ ==================
   sink of 2.20      tt        80 / 197         1
   sink of 2.20      ss_cold   79 / 196         1
   sink of 2.20      ff_hot    80 / 197         1
   with core 1.20    tt        94 / 211         1
   with core 1.20    ss_cold   93 / 209         1
   with core 1.20    ff_hot    95 / 211         1
   ================= ========= ================ ==================

3.19 CPU table counted the model and dnl benches twice
   Cause: for a command bench tools/cpu_table.py summed every log under the
   run folder, command.log included, where the sign-off keeps the
   command's printout; the model and dnl benches print their block runs'
   analysis times there again. The CPU table of the final CI run of commit
   40fc7d7 gave the model bench 31.5 R where its block runs took 15.8 R,
   and the dnl bench 2.3 R where they took 1.2 R.
   Fix: command.log counts only when the command left no log of its own;
   a unit test gives a command.log that repeats its block times, which must
   count once.

4. Limits missed on the way
===========================

Each attempt at a limit missed during the work is recorded here with its
figure, from the column or ripple bench on the schematic.

4.1 Quadrant error over 8 mismatch samples (limit 3 LSB), now met
   Attempt 1: the column with the kick and row offset in the CTA,
   low-threshold averaging gates and the 4 um ramp reset. Samples 1 and 3
   to 8 read 0.45 to 1.84 LSB; sample 2 read 5.06 LSB, because its left
   quadrant coded 9 codes below the right one on both uniform strips (a
   constant offset between the quadrants, which the shared fit cannot
   remove).
   Attempt 2: selector gates and their copies 2 um wide (note 2.8). The
   8 samples read 0.19 to 1.29 LSB (sign-off run).

4.2 Code move under supply ripple at ss_cold (limit 1 LSB), now met
   The rippled run at ss_cold alternates between 1.62 and 1.67 V, so its
   mean sits 25 mV above the clean run. The cause of the move is not
   isolated yet.
   With 0.42 um selector gates the move was 1 LSB at every corner. With
   the 2 um gates of note 2.8 it is 2 LSB at ss_cold (tt 1, ff_hot 0;
   sign-off run). A trial with 1 um gates read 3 LSB at ss_cold (ripple
   bench alone), so the move does not follow the selector's width
   monotonically. The comparator's effective threshold is set by its own
   kick-back through the selector (note 2.8) and may depend on the supply;
   less kick-back at the comparator's inputs is the next step to try.
   Attempt 3: the VTH replica and the 1 um2 input pair of note 2.9; the
   ripple bench's three cases read 1 LSB at tt, ss_cold and ff_hot on the
   schematic (ripple bench alone). The row is met again; its figure on the
   extracted core is in the README's results.

4.3 CPU of the whole sign-off (bars 30 R and 40 R), missed
   R is the analysis time of benches/cta.sp of commit 26866a2 at tt, run
   alone on the machine that runs the sign-off. A column strip costs about
   0.78 R on the extracted core (the column bench at tt, three strips,
   194 s, against R = 82.7 s, both run alone on the same machine). The locked rows need
   the column at three corners and eight mismatch samples, each with two
   fit strips and the main strip: 33 strips, about 26 R before any other
   bench. The bar therefore needs a strip about three times cheaper.
   About 60% of a strip's time points lie within 2 ns of a clock edge,
   where each logic edge is a breakpoint that restarts the step at a few
   picoseconds, and 66% of the time is device evaluation of about 540
   transistors; neither yields to the error tolerances (note 3.8).
   Attempt 1: the mismatch samples carry three strips instead of five, and
   the dark and over-range strips ran in a bench of their own. 84.7 R on
   the extracted core (final run of the previous tree, R = 155 s).
   Attempt 2: the row latches and the B4 delay line left the core (C-6),
   70 transistors fewer per core.
   Attempt 3: simulator options on the column bench (note 3.8); none cut
   time points without moving figures.
   Attempt 4: the cta bench at a 2 ns step (note 3.12) and the range
   bench folded into the ripple and idle benches (note 3.13): 66.0 R in
   the final CI run of commit 84d2717 (R = 82.7 s, the runs sharing 8
   cores), of which the column takes 38.3 R and the ripple bench 20.1 R.
   The model, dnl and flow benches and three more planted faults then
   came into the sign-off: about 94 R in the final CI run of commit
   40fc7d7, of which the model bench takes 31.5 R (its transistor strip
   runs at reltol 1e-5, note 2.16). The row stays on the pending list with
   that figure.
   Attempt 5: looser tolerances and other simulator options on the model
   bench's transistor strip (note 3.17). Each one that cut time points
   moved a code at ss_cold, where the left conversion decides within
   0.1 mV of the comparator's threshold, so the strip keeps reltol 1e-5;
   only its stop time was trimmed, about 3.5 % of the strip (about 0.4 R
   over the three corners).
   The ripple bench then went to reltol 1e-4 (note 3.18), about twice its
   time, and the redrawn core's column runs take about 8% longer (note
   1.21). The final CI run of commit b055cd0 counted 110.7 R of ngspice
   analysis time (tools/cpu_table.py, which no longer counts the model and
   dnl benches' block times twice, and the faults' logs), 1.9 R of flow
   and about 4.2 R for the trim rebuild: about 117 R against the 40 R
   that the sign-off with the model and flow may take. The column takes
   37.6 R, the ripple bench 42.1 R and the model bench 19.1 R; the runs
   shared 8 cores 8 at a time. The row stays on the pending list with
   that figure.

4.4 Model DNL, highest of 40 draws (limit +1.0 LSB), now met
   The 0.5/4 um mirror reads +1.50 LSB at tt sample 22 (note 2.15).
   Attempt 1: long fingers 0.5/20 um and short fingers 1.2/0.5 um, +0.75
   LSB; the ripple bench then read 2 LSB at ff_hot (note 2.17).
   Attempt 2: long fingers 0.5/12 um and short fingers 0.8/1.0 um, +0.87
   LSB; the ripple bench read 2 LSB at ff_hot (note 2.19).
   Attempt 3: short fingers 1.2/1.0 um on the same long fingers, +0.75
   LSB; the ripple bench read 2 LSB at ff_hot (note 2.20).
   Each was taken back at first. The ripple bench's move does not come
   from the sink (note 2.18): the rippled strips' ramps follow the clean
   strip's within 0.4 mV, and the same deck at reltol 1e-5 reads 1 LSB at
   ff_hot with the mirrors of attempts 2 and 3. With the ripple bench at
   reltol 1e-4 (note 3.18) the mirror of attempt 3 is drawn.

5. Crossed corners
==================

Each block's shortest bench was run once, outside CI, at crossings of the
specification's ranges, with `make crossed` (crossings/corners.toml). The
first four cross process with the other end of the supply and temperature
ranges, with the passives of their process; the last two swap the
passives of ss_cold and ff_hot. The photodiode's light follows the process
(note 3.7).

5.1 Charge-transfer amplifier on the extracted core
   The table below gives the cta bench on the extracted core (command
   `signoff sim crossings/corners.toml cta --corner CORNERS --samples 0`)
   with C_H of 30 units, C_AZ of 24 and the drain reset of notes 1.20 and
   1.21. The gain is the lowest and highest of the four group tops; the
   drain dip is the lowest drain over the whole run.

   ==================== ============= ======== ======== ========= =========
   Corner               Gain          Pedestal Drift    Top dip   Drain dip
   ==================== ============= ======== ======== ========= =========
   ss, 1.98 V, -20 C    1.808 - 1.817 0.42     0.20 mV  -41 mV    -42 mV
   ff, 1.62 V, 85 C     1.746 - 1.755 0.83     -0.89 mV -30 mV    -43 mV
   ss, 1.62 V, 85 C     1.774 - 1.780 0.75     -0.83 mV -26 mV    -37 mV
   ff, 1.98 V, -20 C    1.769 - 1.776 0.59     0.36 mV  -38 mV    -45 mV
   ss_cold, RC low      1.752 - 1.764 0.81     0.60 mV  -25 mV    -40 mV
   ff_hot, RC high      1.787 - 1.795 0.63     -0.75 mV -40 mV    -40 mV
   ==================== ============= ======== ======== ========= =========

   Pedestals are in SAR steps. Every gain holds the specification's 1.7 to
   2.05, the advanced select moves the gain by at most 0.24%, and the
   gate drift over a transfer holds the project's 1 mV bound at every
   crossing. With C_H of 20 units it read 1.39 mV at ff, 1.98 V, -20 C
   and 1.31 mV at ss_cold with low passives, and the floating drain fell
   to -95 and -108 mV there. crossings/corners.toml gives core its layout
   key, which a revert of the ripple bench had dropped; without it these
   runs simulate the schematic core (0.61 and 0.59 mV of drift). The
   table was read on the drawn core of commit 7455b35, whose circuit and
   layout are those of the sign-off; the ripple, column and trim benches
   were not run at the crossings on it.

5.2 Comparator threshold
   The table below gives the threshold bench (core extracted, selector,
   VTH and comparator as schematics) at the same crossings, with
   `signoff sim crossings/corners.toml threshold trim --corner CORNERS
   --samples 0`. At 1.98 V the two phases are 1.93 V and 1.98 V.

   ==================== ========= ============== ==============
   Corner               Supply    Threshold      Shift, +50 mV
   ==================== ========= ============== ==============
   ss, 1.98 V, -20 C    1.93 V    0.58 mV        -0.02 mV
   ff, 1.62 V, 85 C     1.62 V    0.40 mV        +0.16 mV
   ss, 1.62 V, 85 C     1.62 V    0.38 mV        -0.04 mV
   ff, 1.98 V, -20 C    1.93 V    0.45 mV        -0.05 mV
   ss_cold, RC low      1.62 V    0.19 mV        +0.11 mV
   ff_hot, RC high      1.93 V    0.60 mV        +0.04 mV
   ==================== ========= ============== ==============

   The supply moves the threshold by at most 0.16 mV (0.05 LSB) at every
   crossing.

5.3 Slope trim
   The trim search of the same run chose the codes below; every span lies
   within 3% of one SAR step, but the code sits at an end of the 3-bit
   range at five of the six crossings, so the range has no margin left.

   ==================== ====== ===============
   Corner               Code   Span over step
   ==================== ====== ===============
   ss, 1.98 V, -20 C    0      1.018
   ff, 1.62 V, 85 C     7      0.985
   ss, 1.62 V, 85 C     0      1.016
   ff, 1.98 V, -20 C    7      0.983
   ss_cold, RC low      6      1.017
   ff_hot, RC high      0      1.022
   ==================== ====== ===============

   Nothing stopped working at a crossing. The trim range is listed on the
   pending list; it also ends at ff_hot itself (code 7, span 1.046 on the
   extracted core then, 1.027 with the sink of note 2.20). This table was
   read with the earlier sink and core and was not run again.

   A unit of trim moves the span by 5.6 % at ss_cold, 4.7 % at tt and
   3.9 % at ff_hot (a straight-line fit of the inverse span over the eight
   codes of `make trim`), and the fit reaches 1.0 at codes 1.1, 4.2 and
   8.1, and near -0.3 at ss, 1.98 V, -20 C. Eight evenly spaced codes over
   that spread of about 8.4 units hold every corner within 3 % only with
   no margin at the ss end, so a wider range needs steps that grow with
   the code, for example one bit that scales the mirror's current.
