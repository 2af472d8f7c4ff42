# Design notes

Each entry is a design failure met in simulation, with its cause and the fix that replaced it.
Figures are from schematic runs at the typical corner unless an entry says otherwise. The first
cut's entries outside the comparator's section were run as plain ngspice decks of the whole
regulator with a stand-in comparator kept outside the repository (its delay is said where it
matters). Second-round entries say how they were run where they differ from a step run started
by the 10 us supply ramp with the transistor comparators.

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

### Second round

**Fixed-bias slew booster.** A replica pair on its own 50 nA tail with a x40 rectifier, bounded
at 1.6 uA, gave a relaxation cycle at no load (OUT 0.45 to 1.18 V, about 4 us) in the slow-loop
bench. The no-load loop has only 14.8 dB of gain margin, with a right-half-plane Miller zero near
220 kHz, so any large-signal gain above about five sustains a cycle (design review R13). Fix: the
replica shares the main tail (one sixth of it) and its rectifiers return 4 (I1 - 1.25 I2), so the
boost follows the load-tracked tail and is zero within about 7 mV of balance. At no load it adds
about 30 nA for a 50 mV error, 0.34 uA at 4 mA.

**Boost unbounded once X rails.** With the main pair's output in triode the replica takes the whole
tail, and a x8 variant ran to 11.6 uA and rang through start-up. The x4 version is kept; the
bound that does not depend on the X side conducting is open.

**Start-up boost switched at READY.** 0.25 uA into the tail while BOOST is high made the soft start
ring at no load; 5 uA into EA_OUT beside it was the best of the variants (landed at 26.9 us, peak
1.01 V in the slow-loop bench). Anything switched at READY disturbs a no-load loop that cannot
absorb it. Open, with the start-up below.

**Filtered second-stage load did nothing for PSRR.** The load xm6 now has its gate held to VSS
above 100 kHz, but it carries 0.25 uA against the 40 uA of xm5 at 4 mA, so EA_OUT's tracking of
VDD moved from 0.778 to 0.779. The only current near xm5's is the pass block's 1/100 copy.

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

### Second round

The sink now pulls GATE toward a target instead of by a fixed amount: a 1/2000 replica of the pass
device at 2 uA sets node r where GATE carries 4 mA, and a 300 um PMOS from GATE, gated one
replica Vsg below r and switched to VSS by TRIP, passes 4.5 mA (with its X share) while GATE sits
at its no-load level and fades as GATE nears r. The clamp lifts GATE in proportion to the pass
current above 0.5 mA, measured by a 1/200 pass copy.

**Sink gate coupled to GATE.** In a step run started from the operating point, with a stand-in
comparator of about 0.45 ns kept outside the repository, and the target node g2 held by 0.49 pF,
the sink's own 0.4 pF of gate-source capacitance dragged g2 down with GATE, and GATE ran on to
0.69 V (about 10 mA) within 1 ns. Fix: 5 pF on g2.

**Sink creeping past its target.** With 30 to 50 uA still flowing on target, GATE kept falling
for the 3 ns that TRIP stays high and reached 0.757 V, near 5 mA, so OUT overshot to 0.93 V and
OVR fired. A 50 uA pull-up on GATE while TRIP is high raised that minimum only to 0.763 V; it is
kept, but the landing still overshoots the 4 mA load. In a stand-in run with the target at the
2 mA level, OUT recovered only to 0.787 V and drooped back to the trip within 10 ns.

**Sense copies pulled GATE back.** In the same stand-in runs, the second-stage copy (1/100) and
the follower's bias copy (1/200) followed GATE at once: after the sink let go, 40 uA more into EA_OUT and 20 uA more into
GATE lifted GATE back within 5 ns and the sink fired again. Fix: both copies see GATE through a
low-pass of about 120 ns; the tail copy stays unfiltered.

**Clamp too strong after the rising edge.** With the clamp at seven times its measure (1 mA at
4 mA of load), the overshoot that follows the rising edge drove GATE to its 0.5 mA level while
the load was still 4 mA, OUT fell to 0.56 V and the two fast paths took turns (190 mV dips). At
twice its measure the dips were 150 mV. Fix, for now: half its measure (70 uA at 4 mA), which
gives a 105 mV worst dip. The falling edge is then not held (below).

**Miller charge moved at no load.** Pulling X down and lifting EA_OUT in proportion to the clamp
current, and pulling EA_OUT down beside the sink's X lift, both moved the ea away from its no-load
state when the fast path fired during start-up. The regulator then fell back into the R8 cycle
(OUT 0.75 to 1.10 V, a period near 4.5 us). During start-up the pass is in triode with OUT near
VDD, so the pass copies read far more than the load. Both drags were removed; only the sink's X
share (two fifths of its pull, taken from GATE's own charge) remains.

**Open: the falling edge.** Without a drag on the ea, OVR cannot hold GATE against the follower,
which pulls GATE down to EA_OUT plus its Vsg while EA_OUT is still at its 4 mA level. After the
4 to 0.5 mA edge OUT rises to 1.19 V and stays there while the ea slews (about 0.1 V/us at
0.5 mA). The charge to move is about 3 pC into the 10 pF Miller capacitor, more than GATE's own
2 pC, so it must come from the supply, and it must not flow at no load.

### Third round

These entries come from scratch copies of the decks at typical, with OUT, GATE, EA_OUT, X, TRIP
and OVR saved, and from a limit-cycle probe: the regulator at 4 mA from its operating point,
kicked by a 0.5 mA, 300 ns load pulse with 10 ns edges.

**Sink and clamp in a limit cycle at 4 mA.** With the clamp at 70 uA and the sink's Miller share
from a 200 um device, the probe never came back to rest: OVR and TRIP took turns every 16 ns,
OUT swinging 0.76 to 0.86 V, and the same cycle held OUT from the operating point on with no
kick at all. Each clamp lift of about 15 mV of GATE (0.7 mA of pass current) was undone by the
follower within about 14 ns, and the fall it caused reached the trip through the comparator's
lead; each sink pulse then dragged EA_OUT down 0.1 V. With the clamp removed and the Miller
share halved the probe settled after one TRIP pulse (74 mV dip, 120 mV overshoot); with a
quarter-strength clamp it settled after 0.8 us of clamp pulses. Fix: the clamp is now 17 uA at
4 mA (its copy scaled by two, not eight) and the Miller-share device is 100 um. In the full run
the load step at typical then gave 88.4 mV of undershoot, 392 mV of overshoot and 758 ns of
settling, against 105 mV, 363 mV and 988 ns before; 4 mA held from power-up settles by 12.5 us at
typical and slow_cold (scratch runs). The falling edge is still not held (overshoot row).

**Clamp drag on the Miller charge, tried again.** Pulling the clamp's measure (17.5 uA at 4 mA)
out of X while OVR is high shortened the clamp pulses at 0.5 mA from power-up (quiet by 12.7 us
instead of 18 us). Together with the sink's share on X it made the two fast paths drive the ea
both ways, and the probe cycled at 4 mA in every variant tried (full or half sink share, full or
quarter clamp). It was removed.

**No load at fast_hot.** OUT rests at 0.887 V. The ea is saturated with X at 16 mV: the sink's
X-lift switch (20/0.13) leaks 12 nA into X against the mirror's 25 nA, and the second-stage NMOS
(48/4) still conducts 0.59 uA at that X at 85 C, which holds EA_OUT at 1.07 V against its 0.39 uA
load source. GATE, one follower Vsg above, sits 62 mV below VDD, where the pass leaks 24 uA into
the 20 uA bleed. Tried at fast_hot, no load: a 12/4 second stage gave 0.832 V; 6/4, 0.827 V; a
four times wider load source, 0.840 V; a twice larger follower current moved EA_OUT down as far
as it raised the follower's Vsg; the X-lift switch at L 0.5 um, 0.856 V; that switch with a 12/4
or 24/4 second stage, 0.790 and 0.813 V. Both of the last two left the typical start-up still
moving at 36-40 us (0.777 V, after three TRIP pulses instead of one), which would void the
step's idle check, so none was kept. Open (function row).

**Transients stopping with "timestep too small" at ENB.** Runs that chatter after start-up
stopped at ENB, a node the chatter does not touch. Raising its wire load to 100 fF and adding
rshunt = 1e12 moved the stops; a 1 um NMOS in the enable inverter (0.15 um before) or trtol = 1
each removed the stop in the run that had it, and a 1 ns or 2 ns step limit did too, at several
times the run time. The inverter and trtol = 1 are kept (with rshunt); trtol = 1 made the full run
about 40 % slower.

**Benches that stepped the load.** The dc, loop and psrr benches ramped the load in 1 to 2 us
after start-up, which the no-load ea cannot follow: every ramp tripped the fast path and most runs
ended in "timestep too small". They now hold each load from power-up, one transient a load. The
dc bench then gave 0.26 % at typical and 0.24 % at slow_cold.

**Operating points at 4 mA.** Seeded with GATE, EA_OUT and X alone, the loop bench's operating
point fell to a dead solution (OUT at 0, every source stepped) in some runs, and the psrr bench's
check against the ramp compared with vectors of another plot, so it passed and its AC figures
(28 dB) came from that dead point. The loop bench now seeds 53 nodes from the settled transient
(typical: 67.4, 80.9 and 111.1 deg at 0, 0.5 and 4 mA), and the psrr bench no longer solves an
operating point: a 1 mV, 1 MHz ripple on VDD and then 10 uA at 1 MHz into OUT are applied to the
settled transient, and quadrature mixers give the amplitudes and phases. It reads -10.1 dB at
typical, the figure the first cut's AC analysis gave (R10). At 10 mV of ripple OUT swung 60 mV
and reached the clamp.


### Fourth round: light and slow load changes

The light bench (`bench/light.sp`) keeps the step bench's supply ramp, pins and load mirror and,
from the idle no-load state, steps the load from 0 to 0.2 mA and back with 10 ns edges (40 and
45 us), then ramps it from 0 to 4 mA in 20 us (55 to 75 us). Its row holds OUT within 120 mV of
0.8 V. The entries below come from scratch copies of the light and step decks at typical with
OUT, GATE, EA_OUT, X, TRIP, OVR and the comparator's internal nodes saved, run with a 5 ns step
limit; on the committed circuit that limit gave the same extremes as a 0.5 ns limit (0.2 mA
step: 1.19486 against 1.19483 V; load step: 89.50 against 89.47 mV). Several attempt runs with a
chattering fast path stopped with "timestep too small" at ENB, as in the third round; their
figures are taken up to the stop and said so.

**Every trip lands GATE at the 4 mA level.** At 0.2 mA the comparator trips with OUT 35 mV low
(its lead advances the trip on the 3 mV/ns fall). The sink takes GATE from 0.97 to 0.80 V within
about 2 ns whatever the load, the pass puts about 10 pC into the 40 pF, and OUT reaches 1.05 V.
The follower lifts GATE back with its 4 uA source alone, to about 0.90 V in 40 ns, where the pass
gives less than 0.2 mA, and OUT falls to the trip again 130 to 150 ns later. EA_OUT dips 0.1 V at
each trip but is back above its former level within 10 ns, so the ea needs about 4.5 us to reach
the load. After the return to no load OUT stays near 1.19 V for more than 5 us, because the clamp
counts only pass current above 0.5 mA and stays dark. The committed circuit gives 394.9 mV at
typical (OUT 0.748 to 1.195 V) and 276.3 mV at slow_cold; at fast_hot the bench stops at its idle
check, with OUT resting at 0.855 V. A 0 to 1 mA step with 10 ns edges from the same idle state
(scratch run at typical) goes the same way: TRIP and OVR take turns for 1.9 us with OUT between
0.747 and 0.960 V, and OUT rests at 0.800 V from 42.5 us.

At the moment of the trip the two loads differ only in OUT's slope, about 35 mV/ns at 4 mA and
4.5 mV/ns at 0.2 mA. The only biased node that carries the slope is the trip comparator's mirror
diode, through the lead. Its current goes from 4.7 uA at rest to 6 uA at a 0.2 mA trip and 8 uA
at a 4 mA trip, so the two cases separate only at the trip itself, and any detector on that node
decides after TRIP. A capacitor from OUT onto a diode of its own starts dark: the diode needs 0.1
to 0.3 V of swing before it carries the slope current, and OUT falls that far first.

Three attempts were run; none was kept.

1. **Slope-sensing sink and clamp.** The fixed target was replaced by currents mirrored from 2 to
   5 pF capacitors on OUT into PMOS (fall) and NMOS (rise) diodes, steered onto GATE while TRIP
   or OVR is high, with Miller shares on X. Switch nodes precharged to GATE and VDD first kicked X
   at every trip and held OUT in a 0.75 to 0.85 V sawtooth at no load. With the nodes steered,
   the 0.2 mA step dipped to 0.61 V before the dark sensor caught it and OUT sat at 0.68 V for
   1.5 us, and the 0 to 4 mA step fell 241 to 345 mV. One variant held the 0.2 mA step within
   0.71 to 0.87 V for the 0.7 us before its run stopped at ENB. A fixed 4 uA Miller transfer
   while TRIP or OVR was high made a 2 us relaxation cycle at no load (0.67 to 1.19 V).
2. **Gentle sink, 4 mA target only on fast falls.** A thirtieth of the target device (10 um,
   about 0.15 mA) pulled GATE while TRIP was high, and the full sink also needed FAST, a copy of
   the comparator's mirror-diode current against NB units. The 0.2 mA step then stayed within
   0.740 to 0.810 V and the 20 us ramp within 0.752 to 0.829 V at typical. FAST came 1 to 2 ns
   after TRIP on the 0 to 4 mA step, whose undershoot rose to 138 to 185 mV; a second lead
   capacitor from OUT onto the mirror diode did not bring FAST forward (176 mV). The return to no
   load still reached 1.09 to 1.19 V, because the overshoot comparator, biased by the pass
   current, releases OVR as soon as the clamp turns the pass off, so the clamp acts in pulses.
3. **Full sink at every trip, GATE restored at release.** Unless FAST had been latched during the
   trip, a 20 um PMOS lifted GATE for about 1 ns after TRIP fell (TRIP delayed through 100 kOhm
   and 20 fF), and in a second version only below 0.5 mA of filtered pass current. The detector
   missed the first trip of the 0 to 4 mA step, the restore turned the pass off at 4 mA, and OUT
   fell to 0.58 V (253 to 389 mV of undershoot). In the first two runs of this attempt the
   restore never fired, because two pull-ups of its NAND gate were driven by the inverted
   inputs; they are the runs quoted for the clamp below.

The clamp of attempts 2 and 3 lifted GATE by 30 uA while OVR was high and moved equal 4 uA currents
out of X and into EA_OUT. Current taken from X alone drives X below the second stage's conduction,
and further pull then drags EA_OUT down through the Miller capacitor. With the committed sink, in
the two runs where the restore never fired, this clamp brought the 4 to 2 mA overshoot from 260 to
49 mV at 90.5 mV of undershoot, but it leaves the light-load trip as it is, so it was not kept on
its own. The row stays open (pending list).

A sink whose strength follows OUT's slope must know the slope before the trip. On the 0 to 4 mA
step at typical, OUT's fall passes 10 mV/ns 1.81 ns after the load reference's edge and TRIP rises
at 4.25 ns, when OUT falls at 43 mV/ns. A slope detector was then measured as an observer only, in
scratch copies of the step and light decks, driving nothing: a capacitor from OUT onto a PMOS diode
biased from NB, mirrored against a sink 0.5 or 1 uA larger, then a snapping inverter, for a
threshold near 10 mV/ns. With 50 fF on 2 uA (4.5 uA from the supply) its output rose 0.83 ns after
TRIP, with the mirror halved onto a smaller output node (3.25 uA) 0.82 ns after, and with 100 fF on
4 uA (9 uA) 0.22 ns after. Each lags its threshold by 2.7 to 3.3 ns, because its output node is
charged only by the excess over the threshold, a fraction of a microamp. The 4.5 uA version stayed
low through the whole light bench at typical (25, 1 and 48 trips in its three phases). A detector
that leads the trip therefore needs more than the 9.3 uA that the quiescent row leaves. The 9 uA
version, 0.22 ns late, was not wired to the sink: at the 40 to 50 mV/ns fall after the trip its
lag alone would add an estimated 10 mV to the step (not run), it would leave 0.3 uA of the
quiescent row, and it does nothing for the return to no load, where the clamp is dark. These runs
changed no circuit and are not counted as attempts; with the observer in place and a 5 ns step
limit the step deck gave 89.4 to 89.5 mV of undershoot, as without it.

## Comparator

The comparator `cmp` sets TRIP while FC is below VREFS. Its first stage is an NMOS pair
(24 um / 1 um, six fingers each) on a 9 uA tail, with a short PMOS mirror (2 um / 0.5 um) and a
34 kOhm rhigh resistor from x to a, so x stays linear near the trip with a gain of about 3. A
1.2 pF cap_cmim from INN (FC) to the mirror diode a is the lead: while FC falls it pulls current out
of a, the mirror lifts x, and the decision starts before the crossing. On a slow ramp it carries no
current and the threshold is the pair's. The second stage (2 um / 0.5 um pair and mirror, no
cascode, 9 uA held tail) compares x with a, and three gates, one of them a NAND with READY, drive
TRIP. A 0.2 uA pull-up on x while TRIP is high gives the hysteresis, and a weak detector holds TRIP
low while NB is at VSS.

The figures below are from `bench/cmp.sp` on the schematic (plain ngspice runs of the deck at each
corner), with the divider at code 8, VREFS behind 200 kOhm and 10 pF, a 30 mV/ns ramp on OUT
(24 mV/ns at FC) and 200 fF on TRIP.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| cmp_delay_ns, FC crossing VREFS to TRIP at VDD/2 | 0.88 | 1.10 | 0.93 |
| cmp_trip_mv, OUT below 0.8 V at the trip | 66.4 | 72.9 | 67.9 |
| cmp_iq_ua, idle current from VDD | 18.6 | 15.1 | 21.1 |
| cmp_hyst_mv, hysteresis at FC, slow ramps | 3.1 | 2.6 | 3.5 |
| cmp_vos_mv, slow-ramp threshold against VREFS | 0.4 | 1.4 | -5.3 |

The trip depth is the figure that counts: OUT is 66 to 73 mV low when TRIP crosses VDD/2, about
0.5 ns after OUT crosses the 50 mV trip level. The delay measured from FC's crossing reads longer
than that because the lead loads FC. The divider's OUT-to-FC capacitor was raised from 1.0 pF to
4.5 pF, so FC follows OUT flat again with the lead as its bottom plate. The first cut's comparator
(3.7 ns, 159 mV) is described by the list below.

### Failures met during the first cut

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

### Failures met in the second round

- The first cut's structure with its current raised to 18.6 uA, READY gating and a driver for
  200 fF still took 2.59 ns (127 mV trip depth). Node x had to travel 110 mV from its rest to a,
  and u slewed on 6 uA through 2 um / 1 um mirrors and a cascode. Shorter mirrors and a smaller
  second stage on 9 uA brought it to 1.05 ns, and the lead onto a to 0.73 ns.
- A resistor-loaded preamplifier chain on 18 uA took 5.6 ns: each stage's output node carried about
  20 fF of the next pair's gates, so each lagged about 1 ns. A current-mode stage into a
  self-biased inverter reached 0.54 ns at typical, but its rest point depended on a second
  inverter's threshold that moved with the corner, so TRIP sat high at fast_hot. Both were dropped.
- Tying the first pair's held tail node to INN instead of VSS, so that a falling FC would raise the
  INP device's current, slowed the comparator to 3.4 ns. The pair's common source is a
  low-impedance node on this time scale and moved only 70 mV in 10 ns.
- A high-threshold first inverter (wide PMOS, long NMOS), meant to cut u's swing, loaded u and
  added 0.05 to 0.15 ns.
- The lead at first loaded FC with 1.2 pF against the divider's 1.0 pF from OUT, so FC followed OUT
  at 41 % on the ramp. The OUT-to-FC capacitor was raised to 4.5 pF, and the trip depth fell from
  75 to 66 mV.

### Open items

- The plan's budget for the comparator with the sink's turn-on is 0.8 ns at every corner. The
  delay from FC's crossing is 0.88 ns at typical and 1.10 ns at slow_cold, and the sink adds about
  0.3 ns. The lead makes the trip depth, not this delay, the figure to watch.
- The slow-ramp threshold lies 5.3 mV late at fast_hot, as in the first cut; the cause was not
  traced in this round.
- Mismatch was not run on this version of the comparator.

## Overshoot comparator

The overshoot comparator `cmpo` sets OVR while FO is above VREFS. It is biased from a 1/200 copy
of the pass current (IPASS, 20 uA at 4 mA) plus 0.75 uA from NB, since an overshoot only follows a
high load. VREFS sits on the mirror's diode side and FO on the output side, so a 0.6 pF lead from
FO onto the diode node helps the rising edge, as the lead does in `cmp`. The divider's OUT-to-FO
capacitor is 1.72 pF with the lead as its bottom plate. Figures are from `bench/cmpo.sp` with
IPASS at 20 uA, FO rising 20 mV/ns and 200 fF on OVR.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| cmpo_delay_ns, FO crossing VREFS to OVR at VDD/2 | 1.05 | 1.82 | 1.07 |
| cmpo_trip_mv, OUT above 0.8 V at OVR | 49.9 | 71.1 | 50.1 |
| cmpo_iq_noload_ua | 1.51 | 1.13 | 2.18 |
| cmpo_iq_4ma_ua, IPASS included | 58.9 | 47.6 | 62.3 |
| cmpo_hyst_mv | 3.1 | 1.9 | 3.6 |
| cmpo_vos_mv | 0.2 | 0.3 | 5.9 |

- The first version (the first cut's comparator on IPASS) took 1.92 ns at typical and failed its
  NB check at slow_cold.
- With FO on the diode side, a lead onto a pushes the wrong way, and a capacitor from FO onto x
  loads x so that it can only follow FO one to one (2.9 ns). Swapping the inputs put the lead on
  the diode node in the helping direction.
- A held second-stage tail sat at the level x set at rest, 70 to 120 mV above a, and starved the
  new input device after the swap (3.5 ns). The tail node is left free.
- The 68 kOhm x-to-a resistor set a 0.8 to 1.5 ns lag at x; 16 kOhm brought the delay from 1.35 to
  1.05 ns.
- The remaining delay is u slewing about 0.6 V on the second stage's current, and about 0.2 ns in
  the output gates. At slow_cold the first inverter switches only once u is near 0.25 V. The plan's
  0.8 ns is not met; mismatch was not run.

## Start-up

The soft start filters VREF through 200 kOhm onto 6.7 pF (1.6 us with its loads). Its ready detector is an NMOS pair with
six fingers on VREFS against three on VREF, which puts the trip at about 97 % of VREF with nothing
added to either input, and a seventh finger switched in by READY for 0.6 to 0.9 % of hysteresis.
READY is a NAND with EN, so it falls within 2 ns of EN. READY gates TRIP and OVR in the
comparators, and READYB drives the ea's start-up boost.

**Reset switch leak.** One 1 um NMOS on VREFS leaked about 0.9 nA at fast_hot, 0.17 mV across the
200 kOhm. Fix: two switches in series with their midpoint held at VDD while EN is high (0.3 uV).

**Detector at low supply.** Below about 0.7 V of supply the detector's load diode starves and its
output follows it down; with the gain device as wide as the diode it came within 15 to 45 mV of
firing. Fix: the gain device has an eighth of the diode's W/L. The trip came at 98.5 to 98.8 % of
VREF with a 5:3 pair; 6:3 and a wider load put it at 97.3 to 98.0 %.

**Regulator start-up, open (startup_settle, startup_overshoot).** From the 10 us supply ramp at
typical, OUT follows the supply to 1.2 V before READY. While VDD is below about VREFS + 0.45 V
the ea's PMOS pair has no headroom, X floats up with EA_OUT through the 10 pF Miller capacitor,
and the second stage then holds EA_OUT near 0.1 to 0.3 V, so GATE (EA_OUT plus the follower's
Vsg) is low and the pass is on. After READY the ea, at no load, brings EA_OUT up at tens of mV/us;
OUT comes down and crosses the trip near 23 us, the sink throws it back to 1.1 V, and it settles
near 30 us. The peak is about 400 mV over. Three attempts are recorded:

1. A start-up boost in the ea (0.25 uA of tail and 5 uA into EA_OUT while BOOST is high), and a
   proportional boost on the load-tracked tail. The boost is too small at no load to follow the
   ramp, and larger ones ring (above).
2. A supply hold in the soft start (VREFS held until VDD is about 0.75 V) with an
   error-proportional drive into X while BOOST is high, at two strengths. The weak drive did not
   hold the pass off during the ramp (settle about 29.6 us, peak about 261 mV); the strong one
   rang between 0.15 and 1.2 V and left OUT below the trip at READY. The supply hold alone changed
   nothing, because the ea integrates at most about 26 mV/us while VDD ramps at 120 mV/us. Both
   were scratch runs at typical; the committed soft start and ea do not carry them.
3. X held at VSS while a PMOS sensing VDD against VREFS says the pair has no headroom. The pass
   stayed off through the ramp, but the release came at READY with OUT at 0, the sink fired at no
   load and the regulator fell into the R8 cycle.

Two more were tried in this round, in scratch runs at typical:

4. An NMOS-input ea, which works from a supply of 0.8 V. Its second-stage sink fed from the 1/100
   pass copy latched (GATE low gives more sink, which pulls EA_OUT and GATE lower). With a fixed
   4 uA sink and a 2 uA start-up tail boost OUT followed the soft start from 6 us, but the boosted
   loop rang near 700 kHz with no margin (the no-load output pole is near 100 kHz), and when READY
   ended the boost the ea froze in whatever phase it had: OUT rose to 1.15 V. Without the boost
   EA_OUT followed the supply through the Miller capacitor and the pass stayed off until READY.
5. A start-up tail boost of 2 uA in the PMOS ea. READY comes at 8.7 us while the supply still
   ramps, and before it the pair has no headroom, so EA_OUT rose no faster than with 0.25 uA.

The cause common to all of them is that EA_OUT must be near its no-load level (GATE for 20 uA of
pass current) when the soft start begins, and the no-load ea cannot slew it there. A preset of
EA_OUT from a replica of the pass and follower is the next thing to try. After a re-enable OUT is
still 35 to 40 mV high at 60 us, decaying through the bleed.

### Fourth round

These attempts were scratch copies of the start-up deck with OUT, GATE, EA_OUT, X, TRIP, OVR,
VREFS, READY and the hold signal saved, run at typical unless said otherwise. Settling is the last
exit from the 1 % band before the EN pulse, and the peak is taken over the same span.

6. **Hold until the supply has headroom (kept).** A PMOS in the soft start, gate at VREF, turns
   on once VDD is a Vsg above VREF. Until then, and while EN is low, HOLD keeps the ea's X at
   VSS and VREFS at VSS, the follower pulls GATE to VDD while EN is low, and EA_OUT is pulled to
   VDD while EN is low. The pass now stays off through the ramp: OUT no longer follows the supply
   to 1.2 V. HOLD falls at 7.8 us (VDD 0.93 V). The ea then takes about 4 us to bring EA_OUT
   down from VDD to where the pass conducts, by which time VREFS is at 90 %, and OUT overshoots
   to 1.14 V. Settling is 27.0 us at typical, 27.4 us at fast_hot and 27.0 us at slow_cold
   (36.4 and 28.4 us before), with a 371 mV peak at typical.
7. **EA_OUT clamped near its no-load level during hold.** A replica chain (1/2000 pass device,
   follower and clamp device on 10 nA) set a PMOS clamp on EA_OUT. At release VDD was still
   rising, EA_OUT sat below its level for the final supply, and the ea wound up while the pass
   turned on: 36 us. Not kept.
8. **A 0.4 mA start-up load on OUT until READY.** With the load the loop runs in its fast 0.5 mA
   state, and OUT followed VREFS to within 20 mV by READY (13.8 us). Its removal, fading over
   about 3 us, was faster than the no-load ea can follow: OUT rose to 1.18 V and settled at
   33 us. Not kept.
9. **A 2 uA start-up tail boost with attempt 7.** 22.3, 23.8 and 26.7 us at typical, fast_hot and
   slow_cold with a 384 mV peak at typical, and the boosted loop rang near 0.5 MHz during the
   soft start. No row met, so not kept.
10. **READY from FB, latched, and an overshoot drag on X.** READY taken from FB within 3 % of
    VREF and latched until EN falls; while OVR is high, X pulled down by four times a 1/200 pass
    copy, at most 3 uA. OUT still overshot to 1.19 V before READY, and afterwards the drag lifted
    EA_OUT until OUT fell to the trip, where each TRIP lifted OUT by 0.4 V again: a 1.2 us
    sawtooth from 0.75 to 1.15 V for the rest of the run. Not kept.
11. **OVR lifting EA_OUT with 10 uA.** The second stage's Miller loop absorbed current put into
    EA_OUT, which then rose 15 mV/us. Current must go into X to move EA_OUT. Not kept.

The cause common to attempts 6 to 11 is the no-load ea. It slews EA_OUT at 10 to 100 mV/us (a
22 nA tail on 10 pF, and a rising edge held to the 0.4 uA that pulls EA_OUT up), while the pass
goes from off to hundreds of microamperes over 0.15 V of GATE. The fast path does not help at no
load: a TRIP pulls GATE to its 4 mA level, the follower restores GATE with 4 uA on several
picofarads, and OUT is lifted about 0.4 V each time (the R8 sawtooth). Meeting 20 us needs an ea
whose large-signal current at no load is two orders above its tail, or a sink scaled to the load
at the moment of the trip. The re-enable is not mended by any of these: OUT is 0.90 to 0.93 V at
56-60 us in every variant.

**Step bench settling read against a level OUT had not reached.** The falling edge's settling
(757 ns at typical) was measured against the mean of the window's last 100 ns, while OUT was still
1.15 V there and falling 35 mV/us. The bench now gives a settling time only where the end of each
window is within 1 % of the regulated level before the step. In its first version the test used
`<` inside a `let`, which ngspice takes as a redirection, and every step run stopped on a missing
vector; it uses `lt` now.

**Loop bench sign check.** The opened loop's phase was read at 10 Hz, the sweep's first point, and
a dominant pole below 10 Hz would fail the check with no fault in the loop. The sweep starts at
10 mHz.

**No-load output high at fast_hot (function row), again.** Operating points read at 44 us of a
no-load run at fast_hot showed the second-stage NMOS (48/4) sinking 0.60 uA with X at 17 mV,
against 0.39 uA from the load source and 0.21 uA from the 1/100 pass copy, so EA_OUT stopped at
1.07 V. X could not fall further because the sink's X-lift switch (20/0.13) leaked 12 nA into it
against the mirror's 25 nA. The switch is now 0.5 um long (0.8 nA), which brings OUT to 0.855 V.
Three ways to the rest were tried. A 24/4 second stage gave 0.816 V at fast_hot and a figure for
the step there (96.6 mV), but at slow_cold and 4 mA EA_OUT then reached its floor (0.074 V) with
GATE 14 mV short, the pass gave 3.82 mA and OUT fell to 0.566 V with TRIP held high (the headroom
of R3). A load source of 2u/2u or 4u/2u gave 0.825 and 0.810 V, but it puts X above d1 at no
load, and the opened loop at typical then had a phase of -180 deg at 10 mHz (positive feedback at
DC), while slow_cold no longer settled at no load. Neither was kept. The row stays open at 6.9 %.

## Layout

Each drawn block is a KLayout script of the kit's PCells with its sizes in a table at its top, and
its own configuration (DRC, LVS, capacitance extraction and one row on the extracted block).

**Pass device.** Separate sense-copy instances 0.465 um apart left pSD gaps of about 0.1 um
(pSD.b); one pSD region now covers each row. Via1 on the PCell's 0.16 um columns sat 0.03 um from
the end of the widened Metal1 (V1.c1); the via rows stop 0.06 um short. The stripe widths were
off the 5 nm grid until snapped.

**Divider.** Metal1 drawn over the tie ring's strips joined into one sheet across the array,
shorting every port to the substrate and breaking the 30 um width rule; only the side strips are
extended now. A free-track check that compared unordered y ranges put two nets on one Metal2
track; it orders them now. The 55 um capacitor's TopMetal1 sits 0.41 um inside its plate, unlike
the small probe's, so the OUT link missed it; one TopMetal1 rectangle now reaches into both top
plates.

**Trip comparator.** The extracted comparator is slower than its schematic (1.39 ns against
0.88 ns at typical): u, x, zb and a carry 4 to 8 fF of wire, and u alone costs 0.48 ns. A shield
plate on INN under the lead capacitor's bottom plate cut a's capacitance to VSS from 12.5 to
6.9 fF. At slow_cold the extracted block takes 25 ns to drop TRIP after NB goes to VSS (its bench
allows 20 ns): node n has 2.8 fF against a 0.3 uA pull-up. Open (pending list).

**Overshoot comparator.** u, at about 10 uA, cost 0.1 ns a fF; 6.5 fF on it, 2.5 fF of it from a
parallel zb trunk, gave 1.22 ns. Moving the hysteresis and output devices beside the mirror and
keeping the capacitor plates off the second stage gave 0.92 ns (0.57 ns on the schematic).

**Sink and clamp.** The first cut of the script passed DRC and LVS. When the Miller-share device
shrank to 100 um the pull-up row above the PMOS row moved with the row's centre and its PB pin
met VDD; the row keeps its former length now.

**Core.** The core places the five blocks from their GDS and wires FC, FO, TRIP, OVR, GATE,
ICL, ISO and OUT between them (224.6 x 144.3 um). The first VDD label was placed from the corner
of the pass block's outline, which includes its filter capacitor's plate, so it landed on no metal:
DRC flagged the pin and LVS split VDD from the pass device's well. Labels now sit on each block's
own label points, snapped to the 5 nm grid (the pin boxes were off it). Port points read as
vectors ignored the block offsets, so every route moved until they were converted to points. OVR
was boxed in under cmpo's capacitor and between Metal4 trunks, and now drops in Metal4 before it
turns west. An area row alone is refused by signoff, so the core's configuration has one bench
row, the OUT level at which TRIP rises through the drawn FC tap and line (752 mV at typical).

**Extracted core in the load step.** A scratch step run at typical with the core's extracted
netlist in place of the five schematic blocks and their estimated wire loads gave 110.3 mV of
undershoot (88.6 mV on the schematic), 389.9 mV of overshoot and 759 ns of settling. GATE carries
about 297 fF of wire against the 100 fF estimate, and TRIP and OVR couple by about 9 fF. The run
took 16 minutes on one core (622 transistors, 400 of them pass fingers, and 1523 capacitors),
against under 3 minutes for the schematic, so the regulator's configuration still simulates the
schematic (pending list).

**Latch-up and wide-line spacing.** `layout/rules.py` measures, on each drawn block, the largest
distance from NMOS N+ Activ to a substrate tie (LU.b, at most 20 um) and the least space beside
Metal1 and Metal2 lines wider than 0.3/0.39 um and 10 um (M1.e, M1.f, M2.e, M2.f). The farthest
NMOS Activ is 7.7 um from a tie (divider); no block has a line wider than 10 um.

## Model

The model (model/kahvi_rail.sv) integrates OUT, GATE, EA_OUT and the sink's target in a fixed
20 ps step, with both comparators as thresholds with hysteresis and a delay. Its 39 parameters are
measured by block runs in model/extract.tcl at the corner that signoff gives, and the
testbench runs the step bench's load sequence. At typical it gives 97.5 mV of undershoot against
the transistors' 89.5 mV. Like the step bench, its testbench gives no settling time when OUT is
not back within 1 % of its level before the step at the end of a window; the first cut stopped
with an error there, which left a planted fault with no undershoot figure to fail.

**Slow-ramp threshold read 11 mV high.** The comparator run stepped FC from regulation onto its
slow ramp, which coupled through the trip comparator's lead capacitor and tripped it at once. The
ramp is now approached at 0.5 mV/ns and held for 30 ns first, and the threshold reads 0.44 mV.

**Follower time constant read half its value.** After a step of EA_OUT the filtered pass copies
pull GATE back over about 120 ns, so the last sample is not the final level. The 63 % point is
read against the response's peak now (6.8 ns).

**Empty sweeps at the corners.** At slow_cold EA_OUT at 4 mA is 0.092 V, below the pull-up
sweep's start, and at fast_hot the pass leaks more than 20 uA until EA_OUT is within 0.3 V of VDD.
Both sweeps now cover the whole range.

**Start-up never idle in the model.** With the ea's no-load slew alone (39 nA into 10 pF) the
trip and the sink cycled OUT between 0.75 and 0.84 V. The circuit has two more mechanisms, which
the model now carries with measured parameters: the ea's start-up boost while READY is low, and
the sink's share onto X, which drags EA_OUT down at each trip.

**OUT sagged to 0.62 V at 4 mA in the model.** The sink settled on its target, where the pass
gives only 3.4 mA. In the circuit GATE drags the target down by 35 mV, which recovers over about
200 ns, and 11 uA still flows into X on the target. Both are measured now (SINK_DRAG, SINK_TAU,
SINK_IX_TARGET). A linear follower then lifted GATE with about 150 uA, where the circuit has its
4 uA source and the 1/200 copy; the lift is capped at the measured SF_IUP.

**A boost growing with the square of the error cycled.** It gave the no-load loop about 27 times
its small-signal gm for a few mV of error. The model's boost grows with the fourth power and
stays below the pair's own current within about 10 mV of balance.

**Model fault.** Cutting the sink's level-shift device by ten lowers the sink's target, so the
undershoot falls (97.2 mV in the model, 78.6 mV on the transistors), the opposite of the slip
intended. The planted fault draws it ten times wide instead: the target moves toward VDD, the
model's undershoot reaches 800 mV (its bench then stops, because OUT does not recover within the
4 mA hold) and the transistors' 667 mV.
