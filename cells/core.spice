* ---------------------------------------------------------------------------
* core.spice -- two charge-transfer amplifiers and one quadrant array
* ---------------------------------------------------------------------------
* The drawn block: column A feeds groups T0 and T2, column B T1 and T3.

.subckt core COLA COLB CLAMP AZ SELR0 SELR1 TRST AVG B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS

XCTAA COLA OUTA CLAMP AZ VREFH VDD VSS cta
XCTAB COLB OUTB CLAMP AZ VREFH VDD VSS cta
XARRAY OUTA OUTB SELR0 SELR1 TRST AVG B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS qarray

.ends core
