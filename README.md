# mbaquad

mbaquad is a fully dynamic column converter for a low-power compressive image
sensor on SKY130 at a single 1.8 V supply. It reads a 2x4 strip of 3T pixels
and gives one 8-bit code for the mean of each 2x2 quadrant. A PMOS
charge-transfer amplifier (CTA) double-samples each pixel with a gain of
C_S/C_L = 16C/8C, the four 8-unit groups of a quadrant's MIM array are then
joined so that charge sharing forms the quadrant mean, and the same array is
the DAC of a 5-bit SAR search followed by a 3-bit single-slope search. No
block draws current between conversions. The design carries the visual
pattern image coding column of D. G. Chen et al., "A 12 pJ/Pixel
Analog-to-Information Converter Based 816 x 640 Pixel CMOS Image Sensor"
(IEEE JSSC, May 2014, Section III), to a 1.8 V process with the gain halved
to fit the swing.

## 1. Block diagram

```
 bench: photodiode (kit junction + photocurrent)  CLK 10 MHz  VREFH 1.2 V  VREFL 0.4 V  IBIAS (ramp only)  TRIM[2:0]
        |                                           |
  pixel 2x4 (3T, hard reset to VREFH) <- rowdrive  |
   COL0 --> cta A --+                               |
   COL1 --> cta B --+-- core L: qarray 32C --> VTOP_L --+
   COL2 --> cta A --+                                   +-- inmux --> cmp (+)      sink: cascoded mirror,
   COL3 --> cta B --+-- core R: qarray 32C --> VTOP_R --+            cmp (-) <-- VTH <-- C_R <-- RAMP <-- 3-bit trim
                                                                       VTH <-- C_K in a replica of the array-top path
          seq (SystemVerilog in Icarus, through d_cosim): phases, SAR register, single-slope counter --> code[7:0]
```

## 2. Results

The table below gives each row of the specification with its limit and its
worst figure over the corners, as the datasheet does, from the sign-off run
inside the final `.ci/run` of 2026-12-20 (a fresh clone of commit b055cd0:
`signoff run signoff/core.toml` and `signoff run signoff/mbaquad.toml`). In
every column-level figure the core (both CTAs and the quadrant array with
their switches) is the extracted layout and the other blocks are schematics
with estimated wire loads. The model rows come from the real-number model
(section 2.1), the logic rows from the sequencer and the model in Icarus,
and the flow rows from the sequencer through the stock OpenROAD flow.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| quadrant_error_tt: quadrant codes after the two-point fit | at most 2 LSB | 0.09 LSB, one run of the main pattern at the default tolerance, where a code can move by one or two with the solver's tolerance and node order (design notes 1.22 and 3.18), so not the error to expect of other patterns or runs | tt | extracted core | met |
| quadrant_error: the same at every corner | at most 3 LSB | 2.57 LSB | ff_hot | extracted core | met |
| quadrant_error_mismatch: 8 fixed-seed mismatch samples | at most 3 LSB | 0.01 to 1.38 LSB | tt sample 7 | extracted core | met |
| cta_gain: CTA gain at each group top, four a corner | 1.7 to 2.05 | 1.749 to 1.802 | ff_hot, ss_cold | extracted core | met |
| cta_gain_drawn (core configuration) | 1.7 to 2.05 | 1.749 to 1.802 | ff_hot, ss_cold | extracted core | met |
| supply_ripple: code move under 50 mV ripple, three cases | at most 1 LSB | 1 LSB | every corner | extracted core | met |
| energy: per quadrant conversion, from the supply to the analog blocks and both references; the sink bias (1.53 pJ at tt) and the sequencer's logic are not included | at most 24 pJ | 22.7 pJ | tt | extracted core | met |
| idle_current: clock stopped | at most 1000 nA | 288 nA | ff_hot | extracted core | met |
| dnl_low: model DNL over 40 draws, lowest | at least -0.9 LSB | -0.252 LSB | tt sample 24 | model, block runs of the extracted core | met |
| dnl_high: model DNL over 40 draws, highest | at most 1.0 LSB | +0.751 LSB | tt sample 22 | model, block runs of the extracted core | met |
| model_agreement: model against transistors, main pattern | at most 1 LSB | 1 LSB | ss_cold, ff_hot | model and extracted core | met |
| logic_bench: failures of the self-checking bench | 0 | 0 | tt | sequencer and model in Icarus | met |
| logic_reset: outputs unknown after reset | 0 | 0 | tt | sequencer in Icarus | met |
| flow_setup_slow, flow_setup_fast: setup slack of the routed sequencer, 5% derate | at least 0 ns | 37.40 / 38.95 ns | slow / fast Liberty | OpenROAD flow | met |
| flow_hold_slow, flow_hold_fast: hold slack of the routed sequencer, 5% derate | at least 0 ns | 0.156 / 0.229 ns | slow / fast Liberty | OpenROAD flow | met |
| flow_derate: derate in the SDC that the flow's final timing read | at least 5% | 5% | | OpenROAD flow | met |
| flow_route: violations left by the detailed router | 0 | 0 | | OpenROAD flow | met |
| energy_stretch (stretch) | at most 12 pJ | 22.7 pJ | tt | extracted core | missed |
| noise_stretch (stretch, estimate from .noise) | at most 0.5 LSB | 0.41 LSB | ff_hot | extracted core and schematic comparator | met |

The logic rows come from the sequencer driving the column model in Icarus
with the model's parameters at tt: the column bench checks every phase and
every code of 28 strips (one reset in the second row's transfer, one in the
left single slope), and the reset bench checks every output for x or z
through nine resets. The planted faults were each caught in the same run:
select_polarity_slip (row driver) by cta_gain, sink_finger_missing (one
input finger of the sink's mirror) by dnl_low at -1 LSB in 40 of 40
samples, slope_count_up (the single-slope counter counting up) by
logic_bench with 101 failures, slope_unit_slip (one C_SS unit) by the
rebuilt trim table, and unit_bottom_slip (layout) by LVS.

The project's own rows hold the covers of its design review. The table below
gives them from the same sign-off run.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| dark_end: fitted code at zero photodiode signal | at least 1 | 25.5 | tt | met |
| over_range, over_range_right: a strip above full scale | 255 | 255 | every corner | met |
| gate_drift: held CTA gate over a transfer | within 1 mV | -0.77 mV | ff_hot | met |
| pedestal: on the joined array top | within 3 SAR steps | 0.83 | ff_hot | met |
| advanced_select: gain change, selects 1 ns early | within 1% | 0.13% | tt | met |
| group_top_dip, drain_dip: lowest over a transfer | at least -100 mV | -40 mV | ff_hot | met |
| missing_codes: codes missing from the dnl bench's ramp, 40 draws | 0 | 0 | tt, every sample | met (dnl bench run alone) |

The same run printed the figures below, which no row judges.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fit strip 0.06 V, left code | 64 | 64 | 64 |
| fit strip 0.34 V, left code | 236 | 233 | 236 |
| main pattern, left / right code | 95 / 212 | 93 / 209 | 94 / 212 |
| dark code, left / right (ripple bench, strip 0) | 26 / 26 | 25 / 26 | 24 / 25 |
| over-range code, left / right (idle bench) | 255 / 255 | 255 / 255 | 255 / 255 |
| energy per quadrant / bias energy apart | 22.7 / 1.53 pJ | 20.1 / 1.38 pJ | 26.1 / 1.68 pJ |
| idle current | 81 nA | 91 nA | 288 nA |
| CTA pedestal | 0.73 steps | 0.47 steps | 0.83 steps |
| CTA bend against the fit line | 0.07 step | 0.32 step | 0.10 step |
| lowest drain over the whole run, the drain held after each transfer | -42 mV | -42 mV | -39 mV |
| noise estimate, comparator part / total | 0.36 / 0.36 LSB | 0.33 / 0.33 LSB | 0.41 / 0.41 LSB |
| slope trim code (span over step), make trim | 4 (0.989) | 1 (0.988) | 7 (1.027) |

### 2.1 Column model

model/mbaquad_column.sv is a timed real-number model of the analog column,
driven by the sequencer in Icarus. Its parameters come from block runs at
the corner (tools/model_bench.py): each group's CTA transfer (pedestal,
gain and the subthreshold bend, from the cta bench's six levels) and the
first strip's offset after power-up, the joined top, the array's bit
weights with the top's capacitance rising with its level, the selector's
charge sharing, the threshold's start level and its drop at each slope
strobe for the first and later ramps, and the comparator's threshold. The
same bench converts the main pattern on the transistor column in one strip
and gives the model that strip's column differences. The table below gives
the codes of the sign-off run above, with each corner's ngspice analysis
time (the runs sharing 8 cores; the transistor strip runs at reltol 1e-5,
design notes 2.16 and 3.17).

| Corner | Model left / right | Transistors left / right | code_error_lsb | Analysis time |
|---|---|---|---|---|
| tt | 95 / 212 | 95 / 212 | 0 | 520 s |
| ss_cold | 93 / 209 | 93 / 210 | 1 | 547 s |
| ff_hot | 92 / 209 | 92 / 210 | 1 | 511 s |

Where the two differ the model reads one code low: on an earlier tt run its nodes were
compared with a probed copy of the transistor strip, and the top,
threshold and ramp agree within 1 mV (a third of an LSB), the largest part
being the first strip's CTA offset, which the block run takes at mid-scale
and which moves by about 1 mV with the other pixels of the strip (design
notes 3.14 to 3.15). `make model` compiles the model with the sequencer
(build/model/mbaquad_model.vvp).

The model serves chip simulation beside the sequencer, as
model/mbaquad_column_run.svh instantiates them for the run tops
model/mbaquad_model_run.sv and model/mbaquad_ramp_run.sv (compiled with
`-I model`). Its logic inputs are the
sequencer's outputs of the same names, its output cmp goes to the
sequencer's cmp input, and its real inputs are each pixel's column
difference V2 - V1 in volts (signal_RC for row R and column C), the supply
and the two references. The clock is 10 MHz, a strip takes 54 clocks, and
the codes leave through the sequencer's code and valid outputs; the model's
expected_left and expected_right give its own expected code of each
quadrant. The parameters are read at time zero from the file named by
+parameters=FILE. data/model_tt.txt, data/model_ss_cold.txt and
data/model_ff_hot.txt hold them at the three corners, written by `make
model-parameters` from the model bench's block runs; CI does not compare
the committed files with a rebuild, while the model bench refits its own
parameters in every sign-off run. The model does not follow the supply: a
supply other than the one of its fit only prints a warning.

The drawn core measures 28,002 um2 (core.area_um2) and carries 1,876 fF of
extracted wiring capacitance in all (core.wiring_fF), from the core's
sign-off run. Its DRC (KLayout and Magic) and LVS are clean, and the planted
layout fault unit_bottom_slip is caught by LVS. The picture below is drawn
from the GDS by `make layout-png`.

![Drawn core](doc/core_layout.png)

The photodiode is a bench model whose light is scaled by process so that
the 0.34 V fit strip gives about 0.34 V on the column. The reference of each
pixel is its photodiode difference at the two sampling instants, so the
follower's error is judged. The two plots below were drawn by
tools/plot_datasheet.py (`make plots`) from the sign-off run of the final
`.ci/run` above: the CTA transfer on the extracted core at the three
corners, the codes of the fit strips and the main pattern against their
references, and the model's DNL in each of the 40 mismatch draws.

![CTA transfer](doc/cta_transfer.png)
![Column codes](doc/column_codes.png)
![Model DNL](doc/model_dnl.png)

## 3. Use

Two commands do all set-up and work on a fresh machine of the project's kind:

| Command | What it does |
|---|---|
| `make` | builds the logic, the drawn core and the trim table from source, then converts the column once at the typical corner with no mismatch sample and prints its codes (the main job) |
| `make test` | unit tests, the sequencer's self-checking test, the synthesis check, `signoff run` on signoff/core.toml and signoff/mbaquad.toml, and the pending list |

On this 8-core machine the main job took 5 minutes 22 seconds on a fresh
clone of commit 7a273cb (`time make`: the trim table on three cores, then
the column at tt on one); it was not timed again after the core was redrawn,
whose column run takes about 8% longer. It says what it runs before each long step, and the
job count comes from the Makefile (`JOBS`, by default the number of cores).
`bash .ci/run` installs what is missing and runs `make test`. `make trim`
renews the committed trim table in data/, `make plots` (which needs
matplotlib) redraws the plots in doc/ from the last sign-off run, `make
layout-png` redraws the core's picture, and `make crossed` runs the crossed
corners recorded in the design notes.

The project needs these tools, all on the machine image: `signoff` (the
project's sign-off), ngspice 45 with the Icarus link of d_cosim, Icarus
Verilog 13, Yosys with read_slang, Magic, netgen and KLayout, Python 3 with
pytest, and the sky130A kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure stands on `signoff/pending`, which `make test` prints.

## 4. Contents

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: pixel, rowdrive, cta, qarray, core, inmux, vth, cmp, sink |
| column/mbaquad.spice | the column netlist that the column-level benches include |
| layout/core.tcl | the drawn core, a Magic script from the kit's device generators |
| rtl/ | the sequencer (synthesisable SystemVerilog) and its d_cosim wrapper |
| model/ | the timed real-number model of the column, its strip runner and its ramp runner with their shared include |
| benches/ | ngspice decks: column, cta, ripple, threshold, idle, noise, trim, the model bench's block runs and strip (model_*), the dnl bench's block runs (dnl_*), the shared fixture, photodiode, sampling record and measure lines |
| tools/ | the column and ripple reports, the trim search and table, the model bench, the dnl bench and measure, the logic bench runner, the flow run and report, the CPU table, the plots |
| tests/ | unit tests of the tools and measure lines, the sequencer test, the logic benches around the column model (tests/logic), planted faults, test inputs |
| data/ | the trim table (generated by `make trim`) and the model's parameter files (generated by `make model-parameters`) |
| flow/ | the OpenROAD flow's configuration, constraints and corner report hook for the sequencer |
| signoff/ | the sign-off configurations of the column and the drawn core, the locked limits and the pending list |
| crossings/ | the crossed-corner configuration run by `make crossed` |
| doc/ | datasheet, design review, design notes, plots |

## 5. CPU time

The reference R is the ngspice analysis time of benches/cta.sp at tt on the
landed commit 26866a2, run alone on this machine on 2026-12-20: 82.7 s
(155 s on the machine of the previous figures, 268 s on the slowest one
met). The table below gives the analysis time of every run of the sign-off
in the final `.ci/run` (a fresh clone of commit b055cd0, empty HOME,
CI=true), summed by bench with `python3 tools/cpu_table.py
build/signoff/core build/signoff/mbaquad --reference 82.7 --no-simulator
logic,flow` and from each planted fault's own logs. The runs shared 8
cores 8 at a time, which slows each run against R, measured alone: a
column run took 221 to 310 s in the sign-off.

| Bench | Configuration | Runs | Seconds | R |
|---|---|---|---|---|
| column (3 strips) | mbaquad | 3 corners, 8 mismatch samples | 3,107 | 37.6 |
| ripple (6 strips, reltol 1e-4) | mbaquad | 3 corners | 3,484 | 42.1 |
| model (block runs and one strip) | mbaquad | 3 corners | 1,578 | 19.1 |
| idle (1 strip and a 3 us wait) | mbaquad | 3 corners | 360 | 4.4 |
| dnl (block runs) | mbaquad | 40 mismatch samples | 147 | 1.8 |
| cta (8 short strips) | mbaquad | 3 corners | 94 | 1.1 |
| noise | mbaquad | 3 corners | 1 | 0.0 |
| cta | core | 3 corners | 134 | 1.6 |
| fault select_polarity_slip (cta) | mbaquad | 3 corners | 123 | 1.5 |
| fault sink_finger_missing (dnl) | mbaquad | 40 mismatch samples | 125 | 1.5 |
| all ngspice runs counted | | 112 | 9,153 | 110.7 |

The model and dnl benches print their block runs' analysis times again in
the sign-off's command.log; tools/cpu_table.py counts that file only where
a command left no log of its own, so each block run counts once (the
previous table counted the model bench twice). Three parts of the sign-off
are not in that sum. The OpenROAD flow took 161 CPU-seconds (1.9 R), summed
from its own step logs; the logic benches and the fault slope_count_up run
in Icarus for seconds; and the trim table rebuilt for the fault
slope_unit_slip leaves no logs in its copy (the same build by hand took 346
CPU-seconds, 4.2 R, before the sink was changed; not measured again). The
whole sign-off therefore took about 117 R against 40 R, so that figure is
not met and stands on the pending list with its analysis (design notes
4.3): the column's 33 strips alone cost about 26 R run one at a time, the
ripple bench runs at reltol 1e-4 since its decisions at the default reltol
followed the netlist's node order (design notes 3.18), and the model bench's
transistor strip runs at reltol 1e-5 (design notes 3.17). The whole
`.ci/run` took 2,124 s (35 minutes) on this 8-core machine and ended with
SIGNOFF PASS for the core and for the column. Each bench's time-out is at
least three times its longest run here scaled to a machine 3.24 times
slower (the ratio of the two reference runs), so a slow machine fails on
nothing but a hang.
