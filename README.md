# kahvi-rail

kahvi-rail is a capacitor-less 0.8 V low-dropout regulator for the always-on domain of a wearable
biosignal chip, on IHP SG13G2 with sg13_lv devices and 40 pF of on-chip cap_cmim. It supplies
0 to 4 mA from a 1.08 to 1.32 V supply, from -20 to 85 C. The loop ports a published 65 nm
fast-transient design (*Output-capacitorless LDO with a high-slew-rate static comparator*): a
slow, accurate error-amplifier loop sets the DC output, and a comparator-driven fast path acts
only on large load steps.

This is the third transistor cut. It is not signed off. From a 10 us supply ramp it reaches
regulation at typical and holds the 0 to 4 mA step within 89 mV (function_tt, met), its DC error
is 0.26 % at typical and 0.24 % at slow_cold, and its loop margins are 67 to 111 deg where they
could be read. It misses the start-up rows (the output follows the supply ramp before the error
amplifier has headroom), the 4 to 0.5 mA edge, PSRR, and the no-load output at fast_hot. Five
blocks of the core are drawn and pass DRC and LVS on their own; the core cell that wires them is
not built. Every open row is listed in `signoff/pending`.

## Block diagram

```
 VREF ──► softstart ──► VREFS ─────────┬────────────────┬───────────────────┐
          (200 kOhm, 10 pF; EN low     │                │                   │
           resets it; READY at 97 %    ▼                ▼                   ▼
           of VREF)          ea (two-stage Miller,   cmp (FC < VREFS,     cmpo (FO > VREFS,
                               tail and second        lead from FC)        lead from FO, biased
 FB ─────────────────────────► stage load-tracked,       │ TRIP            from a pass copy)
                               bounded boost)            ▼                    │ OVR
                                  │ EA_OUT, X         sinkclamp: while TRIP,  ▼
                                  ▼                   pull GATE toward a    while OVR, lift GATE
                           sf (PMOS follower) ──► GATE  4 mA replica target  by the pass current
                                                  │    and lift X            above 0.5 mA
 VDD ─────────────────────────────────────────► pass (4000/0.13 PMOS; copies: 1/2000 to the
                                                  │   ea tail, 1/100 to EA_OUT and 1/200 to
                                                  │   GATE through 120 ns, 1/200 to cmpo and
                                                  │   to the clamp)
                                                 OUT ──► 0.8 V, 0-4 mA; cout 40 pF
                                                  │
                    div (rppd, 84 units; TRIM3..0 short 8/4/2/1 units) ──► FC, FB, FO
 IBIAS, EN ──► bias (NB, PB rails; EN low: NB to VSS, PB to VDD)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V, 0 V | supply and ground |
| VREF | input | 0.6 V | reference from the bench |
| IBIAS | input | 1 uA into the pin | bias current |
| EN | input | 0 or VDD | enable; low turns the bias off and resets the soft start |
| TRIM3..TRIM0 | input | 0 or VDD | trim code 0-15, code 8 nominal, about 0.39 % a step |
| OUT | output | 0.8 V | regulated output, 0 to 4 mA |

## Results

Figures from one full run of `signoff run signoff/kahvi-rail.toml` on the schematic netlists at
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C), with
five fixed-seed mismatch samples where the row asks for them (eight for trim), as the CI run on a
clean clone of the commit before this README printed them. Every transient bench starts from a
10 us supply ramp and checks that OUT is idle before its event. "No value" means the bench stopped
with an error, which counts as a failure; the reasons, read from run logs and waveforms, are in
`signoff/pending`.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt | at most 120 mV | 88.6 mV | typical | schematic | met |
| iq | at most 60 uA | 50.7 uA | typical | schematic | met |
| undershoot | at most 120 mV | 666 mV; typical 88-237 mV, two typical samples and fast_hot not idle | slow_cold | schematic | missed |
| overshoot | at most 80 mV | 528 mV; typical 386-396 mV; no value at fast_hot | slow_cold | schematic | missed |
| settle | at most 150 ns | 954 ns; typical 718-871 ns; no value at fast_hot | slow_cold | schematic | missed |
| pm_noload | at least 45 deg | 67.4 deg typical, 72.9 deg slow_cold; no value at fast_hot (OUT 0.887 V at no load) | fast_hot | schematic | missed |
| pm_4ma | at least 45 deg | 104.9 deg slow_cold, 111.1 typical; no value at fast_hot (the bench fails on its no-load part) | fast_hot | schematic | missed |
| psrr | at least 18 dB | -14.2 dB; -10.1 typical, -10.4 fast_hot | slow_cold | schematic | missed |
| trim | at most 1.0 % | no value (runs capped at 1 minute) | all | schematic | missed |
| untrimmed (stretch) | reported | no value | all | schematic | printed only |
| function | at most 3.0 % | 10.8 %; typical 0.26 %, slow_cold 0.24 % | fast_hot | schematic | missed |
| startup_settle | at most 20 us | no value | all | schematic | missed |
| startup_overshoot | at most 80 mV | no value | all | schematic | missed |
| model_undershoot | at most 120 mV | model not built | typical | model | open |
| model_settle | at most 150 ns | model not built | typical | model | open |
| undershoot_stretch | at most 80 mV | as undershoot | | schematic | printed only |
| trim_stretch | at most 0.5 % | no value | | schematic | printed only |
| model_agreement_mv (goal) | at most 15 mV | model not built | typical | model | open |

Planted faults: `cmp_tail_wide` (the trip comparator's input tail ten times wide) is aimed at
iq (caught: 191 uA in a scratch run at typical); `no_well_ties` (the pass device drawn without its NWell
ties) is caught by DRC (LU.a). Two are listed misses: `lead_to_vss` (the trip comparator's lead
returned to VSS) raises the undershoot to 119.9 mV and `sink_switch_narrow` (the sink switch at a
tenth of its width) to 96.2 mV, both under the 120 mV row. `swapped_ea_inputs` cannot be judged
while pm_4ma has no value at fast_hot.

Drawn blocks, each in its own configuration (`signoff/BLOCK.toml`; the overshoot comparator's is
`cmpo_layout.toml`), with zero DRC errors, an LVS match and capacitance extraction; the row is
measured on the extracted netlist:

| Block | Size (um) | Row on the extracted block | Figures (typical, slow_cold, fast_hot) |
|---|---|---|---|
| pass | 42.9 x 112.4 | GATE at 4 mA with OUT at 0.8 V, at least 530 mV | 774.8, 542.6, 1018.2 mV |
| div | 93.4 x 116.3 | FB over OUT at code 8, 0.748 to 0.752 | 0.7502 at all three |
| cmp | 71.3 x 55.6 | TRIP delay on the 24 mV/ns ramp, at most 0.8 ns | 1.39 ns, bench stops, 1.44 ns (pending) |
| cmpo | 61.7 x 24.4 | OVR delay at 20 mV/ns, at most 3 ns | 0.92, 1.87, 0.91 ns |
| sinkclamp | 61.8 x 59.2 | sink current with GATE 0.2 V below VDD, at least 1 mA | 5.52, 9.47, 1.42 mA |

Figures of the drawn blocks are from runs of each configuration; `make layout-rules` measures LU.b (farthest NMOS Activ 7.7 um from a substrate tie,
at most 20 um) and the Metal1 and Metal2 wide-line spacing (no line wider than 10 um; M1.e and M2.e
met) on the five blocks. Pictures: `doc/layout-*.png`.

Block benches, run as plain ngspice decks at typical in the second cut (not rerun on this cut):

| Bench | Figures |
|---|---|
| cmp | 0.88 ns from FC crossing VREFS to TRIP, OUT 66.4 mV low at the trip, 18.6 uA |
| cmpo | 1.05 ns at 4 mA bias, OUT 49.9 mV high at OVR, 1.5 uA at no load |
| pulse | 20 uA for 50 ns at no load: 27.8 mV dip, back within 1 % in 1485 ns, no TRIP or OVR |
| softstart | READY at 97.4 % of VREF, 4.0 us after EN; reset in 1.1 ns; 0.44 uA |

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command; read
`signoff help`), ngspice with the kit's OSDI models, KLayout, Tcl 8.6 with tcltest, and the IHP
SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF
OPEN` means that every failure is on `signoff/pending`.

Run the load step at typical and print its figures:

    make sim

Run the tests (the trim procedure's tcltest cases, the layouts and their two measured rules, then
`signoff run` on every configuration in `signoff/`, then the pending list); the last line counts
the steps:

    make check

Draw the core blocks into `build/gds` (KLayout, with `KLAYOUT_PATH` at the kit's
`libs.tech/klayout`, set by the Makefile), measure the latch-up tie distance and the wide-line
spacing on them, or draw them again with their pictures in `doc/`:

    make layout
    make layout-rules
    make layout-png

Other targets: `make ratios` regenerates `trim/ratios.tcl` from the divider netlist, and `make
step-codes` runs the step at trim codes 0 and 15 at slow_cold and writes `doc/step-codes.txt`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block; `kahvi_rail.spice` only wires them |
| `layout/` | KLayout scripts of the kit's PCells for the drawn blocks, and `rules.py`, which measures LU.b and the wide-line spacing on them |
| `bench/` | ngspice decks of the whole regulator (step, loop, psrr, iq, dc, startup, pulse), block decks (cmp, cmpo, ea, softstart), and the trim bench in Tcl |
| `trim/` | `pick_code.tcl`, the divider-ratio table and its generator |
| `tests/` | tcltest cases of the trim procedure, case files, and the planted faults |
| `signoff/` | the locked limits, the regulator's configuration, one configuration for each drawn block, and the pending list |
| `doc/` | design notes, the design review table and the layout pictures |
