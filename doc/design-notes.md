# Design notes

Each entry is a design failure met in simulation, with its cause and the fix that replaced it.
Figures are from schematic runs at the typical corner unless an entry says otherwise. Entries
outside the comparator's section were run as plain ngspice decks of the whole regulator with a
stand-in comparator kept outside the repository (its delay is said where it matters).

## Loop and error amplifier

**Load-tracked tail alone inverted the loop (design review R1).** The first ea took 1/200 of
the pass current into its tail, with a fixed 2.4 uA second stage. The loop gain measured at FB
showed a phase of 180 degrees at DC at 0.5 and 4 mA, and the regulator oscillated near 4 MHz at
4 mA. Cause: the second stage ran at a fixed current, so X sat away from the mirror's diode
voltage by a load-dependent amount, and a tail change moved X as if it were an input signal. The
path GATE, sense copy, tail, X, EA_OUT, GATE then outweighed the loop through FB. Fix: the second
stage tracks the load too (a 1/100 copy into EA_OUT beside the fixed load), xm5 is sized at the
mirror's current density, so X sits at d1 at every load, and the tail copy was cut to 1/2000.

**Mirror load in triode.** With a 4/4 mirror on 7 uA, d1 was 0.41 V while the second stage
held X at 0.23 V; the mirror output left saturation and the ea gain fell to a few tens of dB.
Fix: 1/4 mirror devices at weak-inversion density and the second stage ratioed to them.

**Nulling resistor too large for the high-load end.** With 60 kOhm in series with the Miller
capacitor the ea's gain above the zero was gm1 x Rz, about 1.7 at 4 mA, so the loop gain stayed
flat near 14 dB up to the pass pole and crossed at 10 to 20 MHz with no margin. Fix: 5 kOhm, near
1/gm5 at 4 mA. At no load the Miller zero then sits in the right half plane near 50 kHz; that was
fixed by running the second stage at twenty times the tail instead of five, which moved the zero
to about five times the no-load crossing.

**Outer Miller capacitor from OUT to EA_OUT.** The fallback of the plan, 1 to 2 pF with
20 kOhm, lowered the phase margin at every load in the loop bench instead of raising it, and was
removed.

**Filtered sense copies.** A 1 MOhm and 0.3 pF filter on the gate of the ea's two sense copies
was tried, to keep the second-stage copy from fighting the clamp. At no load the regulator then
sat at 0.82 V in a slow oscillation with the overshoot comparator toggling. Cause: the filter put
a lag into the balance of the two stages. It was removed; the clamp's own help for the ea
(below) replaced it.

## Sink and clamp

**Weak-inversion proportional clamp.** A pair FO against VREFS on a 2 uA tail, mirrored x25
into GATE, gave tens of uA at 75 mV of overshoot, because a weak-inversion pair changes its
current by e only every 35 mV. OUT stayed near 0.93 V for tens of ns after the falling edge. Fix:
the clamp is enabled by a second comparator instance (FO against VREFS, output OVR) and acts
through a pair on a 0.7 mA tail.

**Clamp pull on X reversed.** The first clamp pulled X through an NMOS whose source was the
clamp pair's tail node, at 0.38 V, above X at 0.22 V. The device conducted backwards, pushed
current into X and held the regulator latched at OUT = 1.2 V. Fix: the pull on X goes through an
NMOS mirror to VSS.

**Clamp mirror on in regulation.** The same pair, sized 1:8 for an offset, still passed 0.1 uA
to its mirror in regulation, so 68 nA was taken out of X and the ea sat 14 mV off. Fix: the clamp
is dark unless OVR is high.

**Fixed sink and clamp currents made a limit cycle.** A 2 mA sink while TRIP was high and
0.8 mA of lift while OVR was high, each acting for the comparator's delay after the crossing,
overshot across the 74 mV window between the two thresholds every time. The two alternated with
a 10 ns period and never settled. Fix: pairs from FB against VREFS, enabled by the comparators.

**Charge-kick sink.** A 1 pF capacitor from an inverted TRIP onto GATE, with a slow release,
moved GATE by a metered 0.23 V. A second kick of 0.25 pF onto X raised X to 0.78 V, pulled EA_OUT
to 0.13 V through the second stage and held the pass fully on. Without the X kick, GATE crept
back through the follower's source after every kick and the sink and clamp alternated. Removed.

**Differential output on GATE.** A clamp with both pair sides on GATE (one direct, one
mirrored) could not lift GATE above about VDD - 0.22 V, where its mirror output left saturation
and its other side kept sinking. At no load, where GATE must sit near 0.98 V, the clamp latched
on and held OUT at 0.84 V. Fix: single-ended outputs (sink: VREFS side on GATE; clamp: mirrored FB
side on GATE).

**Clamp dragging EA_OUT down.** A pull on X of 70 uA while OVR was high, larger than the
second-stage load current, dragged X and EA_OUT down together through the Miller capacitor; the
follower then pulled GATE back against the clamp and OUT stayed 170 mV high. Fix: the clamp lifts
EA_OUT a little more than it pulls X, so the Miller charge moves while EA_OUT rises.

**Sink too weak for the undershoot.** With a stand-in comparator of about 0.5 ns delay, the
undershoot was 162 mV with a 0.25 mA sink tail, 128 mV with 0.5 mA and 116 mV with 1 mA (limiter
ratios 125, 250 and 500 on 2 uA; the tail is shared by three legs). The limiter was set to 500.

**Undershoot with the present comparator (function_tt, three attempts).** With the comparator of
circuit/cmp.spice (3.7 ns from FC crossing VREFS to TRIP) the fast path starts when OUT is already
about 150 mV low. Attempt one, the sink as a pair on a 1 mA tail with the X lift: 468 mV at
typical, and the sink and clamp then alternate. Attempt two, weaker clamp (88 uA nominal) and the
same sink: 262 mV, still alternating (the committed cut). Attempt three, an AC-coupled fall
detector on OUT (0.5 pF into a PMOS diode, or into an inverter held at its own threshold through
1 MOhm) enabling the sink beside TRIP: it fired at 80 to 100 mV of droop, 5 ns into the ramp,
and gave 340 to 350 mV. Cause, in every case: a detector at a few uA cannot swing a node of tens of
fF fast enough on a 24 mV/ns ramp; a diode-biased detector must first drop by nVt ln(I/Ibias)
before it passes current. The row stays open at 261.8 mV. A comparator of about 0.5 ns is needed;
with a stand-in of that speed the same sink gave 116 mV.

**Second-stage sense copy fights the fast path.** The 1/100 copy of the pass current into
EA_OUT balances the two ea stages at DC, but it follows GATE at once: when the sink pulls GATE
down, the copy pushes 40 uA more into EA_OUT than the second stage, held by the Miller capacitor,
can absorb. EA_OUT rises, the follower lets go of GATE, and GATE drifts back up through the
follower's source, so the sink fires again. Five us after a 0 to 4 mA step EA_OUT was still
0.725 V instead of near 0.41 V. Not fixed; the copy needs a path that does not reach EA_OUT
faster than the tail copy reaches X.

**Operating point at slow_cold.** The step, loop and trim decks stop with "timestep too small"
at the operating point at slow_cold, and the kit's rppd thermal nodes are reported as singular.
A 1 TOhm shunt on every node (rshunt in the [spice] options) let the step deck start at
slow_cold in one sample of five, but the loop deck then lost its operating point at typical, the
only corner where both margin rows were met. The shunt was removed; the failure is open.

## Comparator

The comparator `cmp` sets TRIP while FC is below VREFS. It has two stages. The first is an NMOS pair
(24 um / 1 um, six fingers each) on a 6 uA tail whose node is held by 0.49 pF of cap_cmim, with a
PMOS mirror load. Because the tail node is held, a fast edge on INN changes only the FC-side current,
and the INP side, the mirror and node a stay put. A 68 kOhm rhigh resistor ties x to a, so x stays
linear near the trip with a gain of about 3 from INN to x - a. The second stage compares x with a on
a second held tail (3 uA, 0.49 pF). Its output u falls once x passes a, and three inverters drive
TRIP. During the decision the second pair draws several times its bias from the held tail, and once
u reaches the rail the pair is starved back to the mirror current. A 0.2 uA pull-up on x, switched
on while TRIP is high, gives the hysteresis. A weak detector holds u high, and so TRIP low, while NB
is at VSS.

The figures below are from `bench/cmp.sp` on the schematic, with the divider at code 8, VREFS
behind 200 kOhm and 10 pF, a 30 mV/ns ramp on OUT (24 mV/ns at FC) and 120 fF on TRIP.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| cmp_delay_ns, FC crossing VREFS to TRIP at VDD/2 | 3.66 | 3.93 | 3.97 |
| cmp_trip_mv, OUT below 0.8 V at the trip | 158.9 | 167.2 | 168.2 |
| cmp_iq_ua, idle current from VDD | 9.58 | 8.26 | 10.68 |
| cmp_hyst_mv, hysteresis at FC, slow ramps | 4.32 | 4.50 | 4.18 |

The trip threshold on the slow ramp lies 3.5 mV (typical), 2.4 mV (slow_cold) and 8.5 mV
(fast_hot) below VREFS, so the comparator trips late by that much. Over 32 fixed-seed mismatch
samples at typical (mos_tt_mismatch, seeds 1 to 32) its standard deviation was 1.9 mV. After EN the
held tail nodes take about 150 ns (typical) to 200 ns (slow_cold) to settle, and TRIP stays low
throughout. Meanwhile the charge of the INP device's gate pulls VREFS down by about 0.7 mV, which
the soft-start resistor restores. INN carries about 66 fF of gate capacitance at rest, a little
more than the 50 fF allowed for in the divider's speed-up capacitors.

The delay misses the 0.45 ns budget of the fast path by a factor of eight, and the trip depth
exceeds the specification's 120 mV undershoot limit on its own. This block cannot yet hold the load
step. See the open items below.

### Failures met during the design

- A plain mirror-load stage followed by a PMOS common-source stage tripped 6.9 ns after the
  crossing. At rest FC sits 38 mV above VREFS, so the FC-side input device is in triode and x carries
  its channel (36 to 55 fF measured). Tying x to a with rhigh keeps that device saturated and x
  linear.
- Long input devices (4 um / 4 um) drove x the wrong way for the first few hundred picoseconds of the
  ramp. Their drain share of the channel charge injects a current proportional to the slope of FC,
  and with the tail node following FC the INP device does the same. L = 1 um devices and a held tail
  node fixed it.
- Tail boosts that copied the INP-side or the second-stage current back into the tail latched at
  rest into a 40 to 50 uA state. With a mirror load the output device in triode forces a 1:1 split at
  rest, so the copied fraction is 0.5 and the loop gain exceeds one. They were dropped.
- A flipped-follower reference for the second stage reached 2.5 ns at typical, but its threshold
  moved from -14 mV to +9 mV over the corners, and at fast_hot TRIP stuck high because the follower
  device fell into triode. The symmetric second stage on a held tail replaced it.
- Regeneration windows on u, two series devices gated by z and zb in the manner of the original's
  boost branch, added load on u and lengthened the delay from 2.5 ns to 2.7 ns. They were not kept.
- An internal node named nb was the port NB, since SPICE names ignore case, and it drove the bias
  rail to 47 uA. The node was renamed.
- Inline `$` comments pass ngspice but netgen rejects them, so the device notes sit on their own
  lines.
- With a 16 um / 1 um input pair and a 2 um / 1 um second pair the offset sigma was 2.3 to 2.8 mV.
  Disabling mismatch device group by group showed the second pair as the largest share (1.4 mV).
  The 24 um input pair and 4 um second pair bring it to 1.9 mV at a cost of about 0.7 ns.
- A current-mode rework (INN device's drain as the decision node, INP current mirrored onto it,
  a Traff-style NMOS clamp from the decision stage's output, an NMOS follower and a class-AB NMOS
  decision device) reached 2.3 ns (INN falling) and 2.4 ns (INP rising) at typical on 14.7 uA,
  with 6 mV of hysteresis and a systematic offset of +3 mV. It was not kept: its rest point is the
  stack of two NMOS gate-source voltages, which tracks neither the pair's source node nor the clamp,
  so TRIP sat high at fast_hot and never tripped at slow_cold. The decision node still carried
  about 30 fF (follower gate, clamp source, mirror drain), so its slope stayed near 40 mV/ns.
  A replica that sets the rest point is needed before this structure can be used.
- Capacitive positive feedback from the first inverter back to the decision node, and a PMOS
  pull-up gated by the decision stage's output, were tried on the same structure. The capacitor
  added load and slowed the trip. The pull-up latched the comparator high at the operating point.

### Open items

- Delay. Every variant tried lay between 2.4 ns and 4 ns at about 10 uA. The first stage needs a gain
  of about 3 for the second pair's offset, and with x at 10 to 20 fF that costs about 0.8 ns of lag.
  The second stage then sees x - a rise at only about 75 mV/ns and needs about 1.5 ns to swing u.
  Raising the comparator's current to 25 uA gave 1.4 ns in an earlier variant, whose offset was not
  checked. A faster comparator needs either a larger share of the quiescent budget or a first stage
  whose gain-bandwidth does not carry the offset-sized devices on its output node.
- The late trip of 8.5 mV at fast_hot comes from the high tail node of the second stage at 1.32 V:
  u cannot fall far below the first inverter's threshold.
- At slow_cold the second tail node sits at 73 mV, so its NB mirror runs in triode.
