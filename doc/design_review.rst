Design review
=============

The plan was reviewed twice by reading it against the requirements. The first review found
seven faults in the plan (R1 to R7); doc/review.md gives the run that covers each and its figure
now. The second review worked five cases through the plan. Each case below held for the plan as
written; the table gives the fix that was made or the reason there is none yet, and the run that
covers it. Figures are from schematic runs at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 28 10 40 22

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1. A sink sized by charge for the 0 to 4 mA step overdrives GATE on a 0 to 1 mA step,
       so OUT overshoots past the clamp and the two retrigger until the ea catches up.
     - High
     - The charge-metered sink was replaced by a pair (FB against VREFS) enabled by TRIP. The
       case still holds: a 0 to 1 mA step in 10 ns at typical (the step deck with a 100 uA
       reference) dips 194 mV and is followed by 15 TRIP and 32 clamp pulses, and OUT does not
       settle within 1 us. The 0 to 1, 2 to 4 and 4 to 2 mA edges are not yet in the step bench;
       open and on the pending list.
     - One plain ngspice run of the step deck at 0 to 1 mA, typical
   * - 2. Neither the load-tracked tail nor a drag on EA_OUT moves the Miller capacitor's
       charge within 100 ns; after release the second stage returns EA_OUT to its old value.
     - High
     - The sink now lifts X, the first-stage output, while it pulls GATE, and the clamp pulls X
       and lifts EA_OUT a little more, so the Miller charge moves in the inverting sense. With
       the present comparator the fast path still cycles and OUT does not settle; open.
     - step bench: settle_ns, ea_settle_rise_ns, ea_settle_fall_ns
   * - 3. Filtering the follower's whole current source delays its load-tracked bias by
       1.6 us, so the GATE pole stays low for the whole settling window.
     - Medium
     - The load-tracked part of the follower current comes unfiltered from a 1/200 diode copy
       of the pass device on GATE; only the fixed 4 uA source keeps its 100 kHz filter. PSRR is
       still short of its row (listed).
     - loop bench (margins at 0.5 and 4 mA), psrr bench
   * - 4. Drawing cmp, sinkclamp, pass and div as four cells leaves the FC, FO, TRIP, GATE
       and SENSE wires between them undrawn and unextracted.
     - High
     - Not built yet: the core is to be drawn as one cell placing and wiring the four blocks,
       and its extracted netlist used for the undershoot and overshoot rows. On the pending list.
     - Not run yet (pending list)
   * - 5. The 6.4 kOhm divider delays the ramp at FC by about 0.6 ns with 100 fF of input
       gates, which the fast-path budget leaves out.
     - Medium
     - Speed-up capacitors of cap_cmim from OUT to FC and FO, sized to the tap ratios with
       50 fF of gates allowed for. In the step run FC follows 0.7976 x OUT within a few mV
       through the ramp. The comparator bench drives FC through the loaded divider.
     - step bench; cmp bench
