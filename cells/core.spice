* ---------------------------------------------------------------------------
* core.spice -- two charge-transfer amplifiers and one quadrant array
* ---------------------------------------------------------------------------
* The drawn block: column A feeds groups T0 and T2, column B T1 and T3.
* Each CTA's kick and the array's row offset are both timed by the group
* select and CLAMP, so they step together at the clamp release.

.subckt core COLA COLB CLAMP AZ SELR0 SELR1 TRST AVG B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS

XCTAA  COLA OUTA CLAMP AZ SELR0 SELR1 VREFH VDD VSS cta
XCTAB  COLB OUTB CLAMP AZ SELR0 SELR1 VREFH VDD VSS cta
XARRAY OUTA OUTB CLAMP SELR0 SELR1 TRST AVG B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS qarray

.ends core
