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
       switch. The hold is 30 units, not 2: the gate-to-well capacitance
       (well on the source) cost 0.1 of gain with 2 units, and with 20 units
       the drain's swing through the gate-drain capacitance moved the gate
       1.06 mV over a transfer at ss_cold on the extracted core (design
       notes 1.20).
     - cta_gain at every corner; gate_drift holds the gate's change over a
       transfer within 1 mV at every corner.
   * - DR-3
     - The auto-zero current was undefined; a 0.5 LSB dark-end target forced
       a pedestal of 66 to 102 codes and clipped the 0.34 V fit strip at 255.
     - high
     - The release current is set by a 16-unit capacitor reset to VSS
       (about C nVt/t at every corner); a 4-unit kick onto the source starts
       every transfer past the bend, and its charge is removed exactly by 6
       units of B4 and B3 per group held at VREFH until the row's transfer;
       the residual pedestal is 0.5 to 3 SAR steps.
     - pedestal holds it within 3 SAR steps at every corner; dark_end holds
       the fitted code at zero signal at 1 or more. The six transfer points,
       the bend and every strip's codes are printed, not judged.
   * - DR-4
     - A model of one gain, unit weights, comparator offset and ramp slope
       missed the main pattern by 14 to 21 LSB (pedestal), 1 to 3 LSB (bend),
       4 LSB (VTH parasitics) and 1 LSB (mux charge).
     - high
     - The model takes each column's fitted CTA transfer, the VTH start and
       span, and the mux charge sharing.
     - model_agreement at every corner (1 LSB at tt, ss_cold and ff_hot)
       and tests/test_model_column.py, whose known case fails without the
       pedestal.
   * - DR-5
     - C_K of 31 units stepping from VREFL to VREFH lifted VTH by only 0.75
       to 0.78 V; no precharge level gave the window.
     - medium
     - VTH precharged to VSS; 2 units of C_K step from VSS to VREFH and 29
       from VREFL to VREFH.
     - over_range and over_range_right hold both over-range codes at 255;
       the dark codes are printed, not judged.
   * - DR-6
     - A soft pixel reset followed the rippled supply and moved codes by 1.1
       to 1.8 LSB at ss_cold.
     - high
     - Hard reset to VREFH through a PMOS.
     - The ripple bench at every corner, with the integration-start reset
       inside the rippled run and the ripple edges on the clock edges, a
       quarter clock off, and about 2 ns after each strobe (C-3).
   * - DR-7
     - A group select leading the auto-zero release by 50 ps pulled the CTA
       gate low and every code read 255.
     - medium
     - Auto-zero opens on the falling edge before the transfer; the group
       select closes on the next rising edge.
     - Sequencer assertion (auto-zero and a group select never on together)
       and advanced_select (the gain with the select 1 ns ahead moves by at
       most 1%).
   * - DR-8
     - The single-slope span was set from the sink alone; extracted array
       and VTH parasitics made VTH move 4 to 12% more than one SAR step.
     - medium
     - C_K and C_R from the array's unit cell, dummy loads on VTH, and a trim
       bench on core, vth and sink together.
     - The trim bench's span over step, printed by make trim, not judged
       (1.006 to 1.046 in the committed table, trim-range on the pending
       list); all eight single-slope codes
       across every SAR step of the dnl bench's ramp, judged by the row
       missing_codes in each of the 40 mismatch samples.
   * - DR-9
     - The committed trim table was never checked.
     - medium
     - make trim regenerates it and a rebuilt entry holds the committed
       table to a fresh one.
     - The rebuilt check; the planted fault slope_unit_slip (one C_SS unit
       dropped), caught by the rebuilt check.
   * - DR-10
     - Kind models has no DRC, LVS or extraction check, and the core could
       never replace its schematic.
     - medium
     - core is the listed leaf block, its schematic made of core, cta and
       qarray; once drawn it gets a configuration of kind analog.
     - The core configuration's drc, lvs and pex items and the layout fault
       unit_bottom_slip, caught by lvs.
   * - DR-11
     - The 1.7 gain floor leaves about 41 fF for extracted drain load at
       ff_hot; wiring spread by common centroid gives 1.68 to 1.81.
     - medium
     - CTA beside its groups; each group top's wiring under 20 fF; design
       target 1.75.
     - cta_gain_drawn on the extracted core at tt, ss_cold and ff_hot.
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
       mix dark and bright pixels; the model's column creep, which cancels
       only under equal sampling delays (tests/test_model_column.py).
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
     - model_agreement; dnl_low and dnl_high, the dnl bench taking the
       drop at each strobe from its own sink run in each mismatch sample.
   * - R2-4
     - Separate fits for the two quadrants would hide a fixed offset between
       L and R from charge left on the comparator node.
     - medium
     - One gain and offset fit shared by both quadrants; the mux output is
       discharged to VSS whenever neither side is selected.
     - The column report's shared fit and its test with a constant offset on
       one quadrant.

3. Review of the first column
=============================

The first transistor-level column was reviewed as a designer would at a
design review: its netlists, benches and design notes were read, and
single-strip probe decks were run at tt and ss_cold with the project's own
cells. The table below gives each case with its fix and the test or run
that covers it. A figure named "printed, not judged" is printed by its
bench and held by no row.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C-1
     - Each strobe kicked both comparator inputs in common mode and the two
       paths recovered at different speeds, so the supply moved the
       threshold by 3.6 mV for 50 mV at ss_cold (supply_ripple 2 LSB).
     - high
     - VTH built of the array-top path's own parts (groups with resets,
       selects and averaging gates, C_K lines driven as the bit lines, an
       inmux instance as the selector copy) and a 1 um2 comparator input
       pair, which halves the kick.
     - supply_ripple at every corner; the threshold bench prints the
       threshold at the corner's supply and 50 mV above it (printed, not
       judged).
   * - C-2
     - The averaging gates sat in the array-top path only, so their mismatch
       was a left-right offset.
     - medium
     - The replica of C-1 carries averaging gates in series on the VTH side.
     - quadrant_error_mismatch; left_right_offset_lsb (printed, not judged).
   * - C-3
     - The ripple bench never moved its edges off the clock edges.
     - medium
     - Cases with the edges on the clock edges, a quarter clock off, and one
       edge about 2 ns after each strobe, each after a rippled
       integration start; the clean run's supply is printed.
     - The ripple bench (supply_ripple).
   * - C-4
     - The gain was read on the joined top, averaged over four transfers,
       and fell to about 1.67 at ff_hot with the plan's wire estimates.
     - high
     - The gain is read at each group top before averaging, one value for
       each CTA and row, with the two columns at different levels; the
       per-net budget of the drawn core was taken from a probe with wire
       estimates (1.70 at ff_hot with them).
     - cta_gain (four values a corner) and cta_gain_drawn on the extracted
       core at tt, ss_cold and ff_hot.
   * - C-5
     - Group tops and CTA drains dipped to -0.32 V at every transfer.
     - high
     - Both row offset lines come from the sequencer, B3 at row clock 8 and
       B4 at row clock 11. After the transfer a latch in each CTA holds the
       drain at VSS until the next auto-zero, so the kick's fall no longer
       pulls the floating drain to -81 to -133 mV (design notes 1.18 and
       1.21).
     - group_top_dip and drain_dip (at least -100 mV over a transfer, every
       corner); dip_floating_mv printed, not judged.
   * - C-6
     - A delay line of long NMOS timed the B4 step and moved with the
       corner.
     - medium
     - The delay line and the row latches left the core; the sequencer
       times both offset steps on clock edges.
     - The sequencer test checks the offset lines; the cta bench at the
       crossed corners (design notes, section 5).
   * - C-7
     - The dark end was clipped: the fitted code at zero signal was -6
       at tt and about -15 at ss_cold.
     - medium
     - The VTH lift is 27.5 SAR steps instead of 31, which moves the window
       up: the fitted code at zero signal is 9.3 to 11.4 on the extracted
       core.
     - dark_end (fitted code at zero signal at least 1, every corner).
   * - C-8
     - The cta bench drove the columns from an ideal source, read the gate
       drift outside a transfer, and could not see a row's charge loss.
     - medium
     - The core is fed from the pixel cells and row drivers, the gain is
       printed for each CTA and row, and the drift is read over a transfer.
     - cta_gain, gate_drift; the planted fault select_polarity_slip in the
       pixels' row driver, which the cta bench feeds from.
   * - C-9
     - The noise estimate left out the sampled kT/C terms and the
       comparator.
     - low
     - The top reset, VTH precharge and auto-zero terms and the
       comparator's .noise in its integration phase are added in quadrature,
       each printed.
     - noise_stretch (stretch, an estimate).
   * - C-10
     - The main job ran all mismatch samples at once and printed nothing for
       minutes.
     - medium
     - make runs the column once at tt with no samples, says what it runs,
       and takes its job count from the Makefile.
     - The main job, timed in the README.
   * - C-11
     - Several tests could not fail, and the decks' energy, idle and gain
       lines had no known answer.
     - medium
     - A known offset on one column line, a trim tie in both orders, a code
       of 300 and a repeated code line; the energy and current lines are
       shared by the decks and a known-answer deck.
     - The unit tests.
   * - C-12
     - supply_ripple, once met, was moved onto the pending list.
     - high
     - C-1; the row gates CI again.
     - supply_ripple.
   * - C-13
     - On a machine four times slower CI timed out and failed.
     - high
     - Fewer strips a run (the mismatch samples carry no over-range strip,
       the dark and over-range strips ride in the ripple and idle benches),
       fewer devices in the core, the cta bench at a 2 ns step, time-outs
       from the slowest machine, and the CPU measured in units of a
       reference run. The 30 R bar is still missed (pending list).
     - The README's CPU table.
   * - C-14
     - The energy row did not name the sink bias and logic it leaves out;
       the typical quadrant error was one run at the default tolerance.
     - low
     - Both rows say what they hold.
     - Datasheet section 4, README results.
