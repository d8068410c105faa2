* ---------------------------------------------------------------------------
* core.spice -- two charge-transfer amplifiers and one quadrant array
* ---------------------------------------------------------------------------
* The drawn block: column A feeds groups T0 and T2, column B T1 and T3.
* Each CTA's kick is timed by the group select and CLAMP; the array's row
* offset lines by the sequencer's OFFSET controls, OFFSET3 falling one
* clock after the kick and OFFSET4 three clocks after it.

.subckt core COLA COLB CLAMP AZ SELR0 SELR1 TRST AVG OFFSET4_ROW0 OFFSET4_ROW1 OFFSET3_ROW0 OFFSET3_ROW1 B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS

XCTAA  COLA OUTA CLAMP AZ SELR0 SELR1 VREFH VDD VSS cta
XCTAB  COLB OUTB CLAMP AZ SELR0 SELR1 VREFH VDD VSS cta
XARRAY OUTA OUTB SELR0 SELR1 TRST AVG OFFSET4_ROW0 OFFSET4_ROW1 OFFSET3_ROW0 OFFSET3_ROW1
+      B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS qarray

.ends core
