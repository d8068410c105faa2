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
                                                                       VTH <-- C_K, dummy loads
          seq (SystemVerilog in Icarus, through d_cosim): phases, SAR register, single-slope counter --> code[7:0]
```

## 2. Results

The table below gives each row of the specification with its limit and its
worst figure over the corners, from the sign-off run `signoff run
signoff/mbaquad.toml` of 2026-12-19 on a clean clone of this tree. Every
figure comes from the schematic: no layout is drawn and no model is built
yet.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| quadrant_error_tt: quadrant codes after the two-point fit | at most 2 LSB | 0.81 LSB | tt | schematic | met |
| quadrant_error: the same at every corner | at most 3 LSB | 1.29 LSB | ss_cold | schematic | met |
| quadrant_error_mismatch: 8 fixed-seed mismatch samples | at most 3 LSB | 1.29 LSB | tt sample 8 | schematic | met |
| cta_gain: CTA voltage gain on the core | 1.7 to 2.05 | 1.836 to 1.900 | ff_hot, ss_cold | schematic | met |
| supply_ripple: code move under 50 mV ripple | at most 1 LSB | 2 LSB | ss_cold | schematic | missed (tt 1, ff_hot 0), pending |
| energy: per quadrant conversion | at most 24 pJ | 17.2 pJ | tt | schematic | met |
| idle_current: clock stopped | at most 1000 nA | 279 nA | ff_hot | schematic | met |
| dnl_low, dnl_high: model DNL over 40 draws | -0.9 to +1.0 LSB | none | | model | not built, pending |
| model_agreement | at most 1 LSB | none | | model | not built, pending |
| logic_bench, logic_reset | 0 | none | | logic | not built around the model, pending |
| flow_*: slack, derate, route | | none | | flow | not built, pending |
| energy_stretch (stretch) | at most 12 pJ | 17.2 pJ | tt | schematic | missed |
| noise_stretch (stretch, estimate from .noise) | at most 0.5 LSB | 0.031 LSB | ff_hot | schematic | met |

The same run printed the figures below, which no row judges. The bias
current's energy is printed apart from the row's energy.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fit strip 0.06 V, left / right code | 34 / 34 | 23 / 25 | 41 / 41 |
| fit strip 0.34 V, left / right code | 214 / 214 | 204 / 204 | 219 / 219 |
| main pattern, left / right code | 67 / 188 | 58 / 179 | 73 / 194 |
| dark / over-range code, left | 0 / 255 | 0 / 255 | 1 / 255 |
| energy per quadrant (row) / bias energy (apart) | 17.2 / 1.53 pJ | 14.6 / 1.38 pJ | 23.8 / 1.68 pJ |
| idle current | 48 nA | 55 nA | 279 nA |
| CTA pedestal | 1.66 steps | 0.76 steps | 2.31 steps |
| CTA bend against the fit line | 0.044 step | 0.185 step | 0.049 step |
| slope trim code (span over step) | 3 (1.016) | 1 (0.981) | 7 (0.991) |

The photodiode is a bench model whose light is scaled at each corner so that
the 0.34 V fit strip gives 0.34 V on the column line. The reference of each
pixel is its photodiode difference at the two sampling instants, so the
follower's error is judged. The over-range strip is 0.46 V, because the
measured gain of about 1.87 puts full scale near 0.41 V. The dark strip is
the first strip after reset, and codes 0 to 2.

The two plots below were drawn by `make plots` (tools/plot_datasheet.py)
from the same sign-off run, from the schematic: the CTA transfer on the core
at the three corners, and the codes of the fit strips and the main pattern
against their references.

![CTA transfer](doc/cta_transfer.png)
![Column codes](doc/column_codes.png)

## 3. Use

Two commands do all set-up and work on a fresh machine of the project's kind:

| Command | What it does |
|---|---|
| `make` | builds the logic and the trim table from source, then converts the column at the typical corner and prints its codes (the main job) |
| `make test` | unit tests, the sequencer's self-checking test, the synthesis check, `signoff run signoff/mbaquad.toml`, and the pending list |

`bash .ci/run` installs what is missing and runs `make test`. `make trim`
renews the committed trim table in data/, and `make plots` (which needs
matplotlib) redraws the plots in doc/ from the last sign-off run.

The project needs these tools, all on the machine image: `signoff` (the
project's sign-off), ngspice 45 with the Icarus link of d_cosim, Icarus
Verilog 13, Yosys with read_slang, Python 3 with pytest, and the sky130A kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that every failure stands on
`signoff/pending`, which `make test` prints.

## 4. Contents

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: pixel, rowdrive, cta, qarray, core, inmux, vth, cmp, sink |
| column/mbaquad.spice | the column netlist that the column-level benches include |
| rtl/ | the sequencer (synthesisable SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice decks: column, cta, ripple, idle, noise, trim, and the shared fixture and photodiode |
| tools/ | the column and ripple reports (fit and error), the trim search and the trim table |
| tests/ | unit tests of the tools, the sequencer test, planted faults |
| data/ | the trim table (generated by `make trim`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |

## 5. CPU time

The table below gives the ngspice analysis time of each bench run in the
same sign-off run, on 8 cores shared by up to 8 runs, against the plan's
budget of 0.7 CPU-minutes a strip. The spec check took 533 s of wall time.

| Bench | Runs | Strips a run | Seconds a run | Minutes a strip | Budget a strip |
|---|---|---|---|---|---|
| column | 3 corners, 8 mismatch samples | 5 | 212 to 238 | 0.71 to 0.79 | 0.7 |
| ripple | 3 corners | 5 | 232 to 256 | 0.77 to 0.85 | 0.7 |
| idle | 3 corners | 1 and a 3 us wait | 47 to 51 | | |
| cta | 3 corners, and 3 more for the planted fault | 6 short strips | 61 to 63 | | |
| noise | 3 corners | none | 0.14 to 0.15 | | |
| trim (make build) | 3 corners | none | about 50 | | |

The column and ripple benches run 10 to 20% over the budget a strip. A whole
`.ci/run` took about 18 minutes on this 8-core machine.
