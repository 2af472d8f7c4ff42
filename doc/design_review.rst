Design review
=============

The plan was reviewed three times by reading it against the requirements. The first review found
seven faults in the first plan (R1 to R7). The project's own review of the first cut worked five
cases through it (C1 to C5). The second review read the first cut as netlists and waveforms and
found R8 to R12, and an independent reading of the corrected plan found R13 to R17. The table
gives, for each, the failing case, its severity, the fix or the reason for none, and the run that
covers it with its figure now.

Figures are from schematic runs at the typical corner, each started by the 10 us supply ramp where
the bench is a transient of the whole regulator: the step bench as ``signoff sim`` printed it, and
the other benches as plain ngspice runs of the committed decks with the kit's models at that
corner. The cmp, cmpo and softstart benches were also run at slow_cold and fast_hot; their figures
are in the design notes. The figures of the full ``signoff run`` are in the README.

.. list-table::
   :header-rows: 1
   :widths: 24 8 40 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Run and figure now
   * - R1. The no-load output pole was taken from gm, not from the output conductance, so a
       fixed ea could not serve both no load and 4 mA.
     - High
     - The ea's tail tracks the load through a 1/2000 pass copy, and its second stage through a
       1/100 copy, now low-passed (about 120 ns).
     - loop bench, one transient a load from power-up, 53 seeded nodes: typical 67.4, 80.9 and
       111.1 deg at 0, 0.5 and 4 mA; slow_cold 72.9, 90.6 and 104.9 deg (scratch runs); fast_hot
       95.5 deg at 4 mA, no value at no load (OUT rests at 0.887 V).
   * - R2. PSRR at 1 MHz was unbudgeted.
     - High
     - The follower's current source has its gate held to VSS above 100 kHz by an RC, so GATE
       tracks VDD. The row is still missed (R10).
     - psrr bench, now a transient with quadrature mixers: -10.1 dB at typical, -14.2 dB at
       slow_cold, -10.4 dB at fast_hot.
   * - R3. The follower's Vsg at 4 mA, not at 5 uA, sets the headroom at slow_cold.
     - Medium
     - The follower is 200/1 um, sized at its 4 mA current.
     - dc bench, each load held from power-up: ea_out_min_v 0.408 V at typical, 0.093 V at
       slow_cold (below the 0.15 V the plan asks for at 4 mA).
   * - R4. A fixed sink with no landing point throws OUT past the clamp.
     - High
     - The sink pulls GATE toward a replica target for 4 mA and fades on it; the clamp lifts
       GATE in proportion to pass current above 0.5 mA. The landing still overshoots, and the
       two fast paths take turns after the rising edge. Open.
     - step bench, typical: 20 TRIP and 16 clamp pulses after the rising edge, none and one
       after the falling edge. Limit-cycle probe at 4 mA (design notes): settles after the
       clamp was cut to 17 uA and the sink's Miller share halved.
   * - R5. Settling is limited by the ea's slew.
     - High
     - The sink lifts X with two fifths of its pull, so the Miller charge moves with GATE. It
       is not enough, and the clamp moves no Miller charge (a drag at no load restarted the
       R8 cycle). Open.
     - step bench: settle_ns 758 at typical, 954 at slow_cold.
   * - R6. The comparator's speed and the trip depth's spread were not funded.
     - High
     - The comparator runs on 18.6 uA with a lead from FC onto its mirror diode. The trip depth
       is 66 mV. Mismatch of the new comparator and the step at codes 0 and 15 at slow_cold were
       not run in this round.
     - cmp bench: cmp_delay_ns 0.88, cmp_trip_mv 66.4, cmp_hyst_mv 3.1.
   * - R7. Start-up and re-enable were run by the fast path.
     - High
     - Soft start with a ready detector that holds TRIP and OVR low until VREFS is at 97 % of
       VREF. Start-up is still not met (R8, R17).
     - startup bench: stops with OUT at 0.906 V at the end of the re-enable phase.
   * - C1. A sink sized by charge for the 0 to 4 mA step overdrives GATE on a 0 to 1 mA step.
     - High
     - The target sink lands at the 4 mA level on any step, so a 0 to 1 mA step still
       overshoots. Not fixed (C10).
     - Scratch copy of the light deck at typical: OUT 0.747 to 0.960 V for 1.9 us, then at rest.
   * - C2. Neither the load-tracked tail nor a drag on EA_OUT moves the Miller charge within
       100 ns.
     - High
     - As R5.
     - step bench, as R5.
   * - C3. Filtering the follower's whole current source delays its load-tracked bias.
     - Medium
     - The follower's load-tracked part is now low-passed too (about 120 ns, not 1.6 us),
       because unfiltered it pulled GATE back after every sink action.
     - loop bench margins at 0.5 and 4 mA: no value in the full run.
   * - C4. Drawing four separate cells leaves the nets between them unextracted.
     - High
     - Not built: the core is not drawn yet.
     - Not run (pending list).
   * - C5. The divider delays the ramp at FC.
     - Medium
     - Speed-up capacitors from OUT to FC (4.5 pF) and FO (1.72 pF), with the comparators'
       leads as their bottom plates.
     - cmp bench drives FC through the loaded divider: trip depth 66.4 mV on OUT.
   * - R8. The regulator has two states and start-up picks the cycling one.
     - High
     - Every transient bench starts from the supply ramp and checks the idle state first. The
       soft start now holds the ea's X and VREFS at VSS until a PMOS sees VDD a Vsg above VREF,
       and while EN is low, when GATE and EA_OUT are also pulled to VDD. The pass stays off
       through the ramp instead of following the supply to 1.2 V. The no-load ea still takes
       about 4 us to bring EA_OUT down after the release, and OUT overshoots to 1.14 V. Eleven
       attempts are in the design notes. Open.
     - startup deck with waveforms saved (scratch, design notes): settled after 27.0, 27.4 and
       27.0 us at typical, fast_hot and slow_cold (36.4 and 28.4 us before at typical and
       fast_hot); step bench idle check.
   * - R9. The fast path acts 4 ns late and then does not let go.
     - High
     - Faster comparator with a lead; target sink. One TRIP pulse a rising edge is not reached.
     - cmp bench 0.88 ns; step bench as R4.
   * - R10. PSRR is negative.
     - High
     - The ea's second-stage load is a current source whose gate is held to VSS above 100 kHz.
       The pass L was not changed. Open.
     - psrr bench at typical: -10.1 dB, k 0.94 at -8.4 deg, gm 82 mS, gds 4.1 mS, |Z_out|
       124 Ohm.
   * - R11. Benches without a figure at slow_cold, and figures from an unreachable state.
     - High
     - Every transient bench starts from the ramp and checks OUT within 5 mV and TRIP and OVR
       low over 1 us before its event; loop and psrr compare their operating point with that
       state within 5 mV at OUT and GATE.
     - Every bench at every corner: the README and the pending list give each figure or the
       bench's own error message.
   * - R12. Pending reasons gave causes that the runs contradict.
     - Medium
     - The pending reasons and the README now quote the ramp-started runs and what their
       waveforms show.
     - The pending list, read against this round's runs.
   * - R13. A dead-zone slew booster breaks the no-load margin.
     - High
     - The ea's boost is an adaptively biased replica pair whose gain follows the load-tracked
       tail; at no load it adds about 30 nA for a 50 mV error. A 20 uA, 50 ns load pulse at no
       load returns without any TRIP or OVR pulse.
     - pulse bench: dip_mv 27.8, back_ns 1485, trip_pulses 0, ovr_pulses 0.
   * - R14. The fast-path window was taken from the nominal trip.
     - High
     - The comparator's trip depth is 66 to 73 mV over the corners (not the 63 mV 3 sigma
       budget with offsets added). At slow_cold the sink does not catch the step at any code.
     - cmp bench at three corners; ``make step-codes``: 589 and 635 mV of undershoot at codes 0
       and 15 at slow_cold (608 to 630 mV at code 8).
   * - R15. A capacitive boost from a dark rest gives almost nothing.
     - High
     - The comparators' leads couple onto the mirror diode, which carries current. The
       overshoot comparator and the clamp are biased from the pass copy.
     - cmpo bench: 1.05 ns at 4 mA bias, 1.5 uA at no load; iq bench 50.7 uA.
   * - R16. Over-tracking GATE for PSRR has no lever.
     - High
     - As R10; the psrr bench prints gm, gds, k and Z_out beside the row.
     - psrr bench, as R10.
   * - R17. The soft start is run by the fast path again.
     - High
     - The ready detector holds TRIP and OVR low and ends the ea's start-up boost; the hold of
       R8 keeps the pass off until the supply has headroom. The ea still cannot take the
       start-up, and after a re-enable OUT is 0.90 to 0.93 V at 56 to 60 us (R8). Open.
     - startup bench: stops on its regulation check at typical and slow_cold.
   * - C6. Sink and clamp hold a limit cycle at 4 mA with no load edge at all.
     - High
     - Found in this round with a probe at 4 mA (0.5 mA, 300 ns kick): with the 70 uA clamp and
       the 200 um Miller share, OVR and TRIP took turns every 16 ns for good. Clamp cut to 17 uA,
       Miller share to 100 um; a clamp drag on X was tried and removed (it cycled).
     - limit-cycle probe (scratch deck, design notes): one TRIP pulse, back to rest within
       1.5 us; step bench as R4.
   * - C7. The psrr bench compared its operating point with vectors of another plot, so the check
       passed on a dead operating point and printed 28 dB.
     - High
     - The bench no longer solves an operating point: ripple and injected current on the settled
       transient, read by quadrature mixers.
     - psrr bench as R10.
   * - C8. At fast_hot, no load, OUT rests at 0.887 V.
     - High
     - The sink's X-lift switch leaked 12 nA into X; it is now 0.5 um long, and OUT rests at
       0.855 V. The second stage's own leakage still tops EA_OUT out. A narrower second stage
       broke the slow_cold 4 mA headroom and a stronger load source moved X off d1 (design
       notes). Open.
     - dc bench at fast_hot.
   * - C9. The swapped_ea_inputs fault patch no longer applied after the pass block got its VSS
       port, so its run tested nothing.
     - Medium
     - The patch was made again from the current top level; ``git apply --check`` on every
       fault patch is part of reading a change.
     - faults in the regulator's signoff run.
   * - C10. Any light-load trip lands GATE at the 4 mA level.
     - High
     - Not fixed: three attempts (design notes) held light loads only by delaying the 4 mA sink.
     - light bench: 394.9 mV at typical, 276.3 mV at slow_cold.
