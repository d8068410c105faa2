.. ---------------------------------------------------------------------------
.. design_review.rst -- faults found in the plan and their cover
.. ---------------------------------------------------------------------------

=====================
mbaquad design review
=====================

1. Method
=========

The plan was reviewed by reading, before any design work, by reviewers who
had only the specification and the plan. Each case below is a fault that a
reviewer worked through step by step and showed with a failing case. The plan
was then fixed. A second review of the plan added cases R2-1 to R2-4; those
were checked against the first circuits as noted. No limit was eased.

2. Findings
===========

The table below gives each case, its severity, the fix and the test or run
that covers it. A test named here that is not built yet is listed on the
pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A second top reset in the second row erased the first row's groups, so
       the right quadrant of the main pattern coded only its second row
       (about 6 LSB after the fit).
     - high
     - TRST acts only in the strip's first clock; the second row's first clock
       clamps the columns only.
     - Assertion in the sequencer (one TRST per strip, before any transfer),
       the sequencer test, and quadrant_error_tt on the main pattern, whose
       right-quadrant rows differ.
   * - DR-2
     - With a floating CTA gate, C_gd tied the gate to the drain and the gain
       fell to about 1.2; at ff_hot the diode switch's leakage moved the gate
       by 30 mV in a transfer.
     - high
     - MIM hold capacitor from the gate to VSS and a long-channel diode
       switch. The hold is 20 units, not 2: the gate-to-well capacitance
       (well on the source) cost 0.1 of gain with 2 units.
     - cta_gain at every corner; the cta bench prints the gate drift over a
       transfer (under 1 mV at ff_hot).
   * - DR-3
     - The auto-zero current was undefined; a 0.5 LSB dark-end target forced
       a pedestal of 66 to 102 codes and clipped the 0.34 V fit strip at 255.
     - high
     - The release current is set by a 16-unit capacitor reset to VSS
       (about C nVt/t at every corner); a 4-unit kick onto the source starts
       every transfer past the bend, and its charge is removed exactly by 6
       units of B4 and B3 per group held at VREFH until the row's transfer;
       the residual pedestal is 0.5 to 3 SAR steps.
     - The cta bench prints the pedestal in SAR steps, six transfer points
       and the bend against the line through the fit points; the column
       bench prints every strip's codes (1 to 254 for the fit strips and the
       main pattern).
   * - DR-4
     - A model of one gain, unit weights, comparator offset and ramp slope
       missed the main pattern by 14 to 21 LSB (pedestal), 1 to 3 LSB (bend),
       4 LSB (VTH parasitics) and 1 LSB (mux charge).
     - high
     - The model takes each column's fitted CTA transfer, the VTH start and
       span, and the mux charge sharing.
     - model_agreement at every corner and a model test that fails without
       the pedestal (model not built yet, pending).
   * - DR-5
     - C_K of 31 units stepping from VREFL to VREFH lifted VTH by only 0.75
       to 0.78 V; no precharge level gave the window.
     - medium
     - VTH precharged to VSS; 2 units of C_K step from VSS to VREFH and 29
       from VREFL to VREFH.
     - The column bench prints the dark and over-range codes at every corner.
   * - DR-6
     - A soft pixel reset followed the rippled supply and moved codes by 1.1
       to 1.8 LSB at ss_cold.
     - high
     - Hard reset to VREFH through a PMOS.
     - The ripple bench at every corner, with the integration-start reset
       inside the rippled run and the ripple edges on and 50 ns off the
       clock edges.
   * - DR-7
     - A group select leading the auto-zero release by 50 ps pulled the CTA
       gate low and every code read 255.
     - medium
     - Auto-zero opens on the falling edge before the transfer; the group
       select closes on the next rising edge.
     - Sequencer assertion (auto-zero and a group select never on together)
       and the cta bench's gain with the select advanced by 1 ns.
   * - DR-8
     - The single-slope span was set from the sink alone; extracted array
       and VTH parasitics made VTH move 4 to 12% more than one SAR step.
     - medium
     - C_K and C_R from the array's unit cell, dummy loads on VTH, and a trim
       bench on core, vth and sink together.
     - The trim bench's span over step within 3% at each corner; all eight
       single-slope codes in the dnl bench (not built yet, pending).
   * - DR-9
     - The committed trim table was never checked.
     - medium
     - make trim regenerates it and a rebuilt entry holds the committed
       table to a fresh one.
     - The rebuilt check; a planted fault moving C_SS by one unit (pending).
   * - DR-10
     - Kind models has no DRC, LVS or extraction check, and the core could
       never replace its schematic.
     - medium
     - core is the listed leaf block, its schematic made of core, cta and
       qarray; once drawn it gets a configuration of kind analog.
     - The core configuration's drc, lvs and pex items and a layout fault
       (layout not drawn yet, pending).
   * - DR-11
     - The 1.7 gain floor leaves about 41 fF for extracted drain load at
       ff_hot; wiring spread by common centroid gives 1.68 to 1.81.
     - medium
     - CTA beside its groups; each group top's wiring under 20 fF; design
       target 1.75.
     - cta_gain on the core (later extracted) at ff_hot.
   * - DR-12
     - The CPU budget counted no runs and the timing table summed wrongly.
     - medium
     - A counted CPU table at 0.7 CPU-minutes a strip; 54 clocks.
     - The README records each bench's CPU time from a sign-off run.
   * - R2-1
     - The accuracy reference was taken after the pixel follower, whose
       creep (Vt ln t) differed between V1 and V2, so a dark quadrant read
       about 6 LSB off unseen.
     - high
     - The column is clamped before both samples and both are taken 4.5
       clocks after the clamp release, so the creep cancels; the reference
       is the photodiode difference at the sampling instants.
     - The column bench's reference and its main pattern, whose quadrants
       mix dark and bright pixels; follower settling in the model (pending).
   * - R2-2
     - A gain bench on a bare cta with an 8-unit load passes on the
       schematic while the extracted core fails.
     - medium
     - The cta bench runs on core: equal differences on both columns and
       rows, groups joined, gain as the change of VTOP per volt.
     - cta_gain.
   * - R2-3
     - The sink's turn-on delay shortens the first single-slope code, which a
       straight-ramp model cannot see.
     - medium
     - The model takes the VTH drop at each of the eight comparison instants
       from the sink's block run.
     - dnl_low and dnl_high (model not built yet, pending).
   * - R2-4
     - Separate fits for the two quadrants would hide a fixed offset between
       L and R from charge left on the comparator node.
     - medium
     - One gain and offset fit shared by both quadrants; the mux output is
       discharged to VSS whenever neither side is selected.
     - The column report's shared fit and its test with a constant offset on
       one quadrant.
