# kahvi-rail

kahvi-rail is a capacitor-less 0.8 V low-dropout regulator for the always-on domain of a wearable
biosignal chip, on IHP SG13G2 with sg13_lv devices and 40 pF of on-chip cap_cmim. It supplies
0 to 4 mA from a 1.08 to 1.32 V supply, from -20 to 85 C. The loop ports a published 65 nm
fast-transient design (*Output-capacitorless LDO with a high-slew-rate static comparator*): a
slow, accurate error-amplifier loop sets the DC output, and a comparator-driven fast path acts
only on large load steps.

This is a first cut on transistors. It is not signed off: the regulator holds 0.8 V at typical
with small-signal margins met, but its fast path is too slow and cycles after load steps, so most
rows of the specification are still missed. Every open row is listed in `signoff/pending`.

## Block diagram

```
 VREF ──► softstart ──► VREFS ───────┬───────────────┬─────────────────┐
          (200 kOhm, 10 pF; EN low   │               │                 │
           resets it)                ▼               ▼                 ▼
 FB ───────────────────────────► ea (two-stage    cmp (FC < VREFS)  cmp (FO > VREFS)
                                   Miller, tail        │ TRIP            │ OVR
                                   and second stage    ▼                 ▼
                                   load-tracked)    sinkclamp: while TRIP, pull GATE down
                                      │ EA_OUT, X      and lift X; while OVR, lift GATE,
                                      ▼                pull X and lift EA_OUT
                               sf (PMOS follower) ──► GATE
                                                      │
 VDD ────────────────────────────────────────────► pass (4000/0.13 PMOS; 1/2000 copy to the
                                                      │  ea tail, 1/100 to EA_OUT, 1/200 diode
                                                      │  on GATE)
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

Figures from one full run of `signoff run signoff/kahvi-rail.toml` on the schematic netlists
(no layout is extracted yet), typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and
fast_hot (ff, 1.32 V, 85 C), with five fixed-seed mismatch samples where the row asks for them.
"No value" means the bench stopped with an error at that corner, which counts as a failure.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| undershoot | at most 120 mV | 327 mV; no value at slow_cold | fast_hot | schematic | missed |
| overshoot | at most 80 mV | 474 mV; no value at slow_cold | fast_hot | schematic | missed |
| settle | at most 150 ns | 990 ns; no value at slow_cold | fast_hot | schematic | missed |
| pm_noload | at least 45 deg | 62.9 deg at typical; no value at slow_cold, fast_hot | typical | schematic | missed at two corners |
| pm_4ma | at least 45 deg | 87.9 deg at typical; no value at slow_cold, fast_hot | typical | schematic | missed at two corners |
| psrr | at least 18 dB | -13.2 dB | slow_cold | schematic | missed |
| iq | at most 60 uA | no value | typical | schematic | missed |
| trim | at most 1.0 % | no value | all | schematic | missed |
| untrimmed (stretch) | reported | no value | all | schematic | printed only |
| function_tt | at most 120 mV | 261.8 mV | typical | schematic | missed |
| function | at most 3.0 % | no value | all | schematic | missed |
| startup_settle | at most 20 us | no value | all | schematic | missed |
| startup_overshoot | at most 80 mV | no value | all | schematic | missed |
| model_undershoot | at most 120 mV | model not built | typical | model | open |
| model_settle | at most 150 ns | model not built | typical | model | open |
| undershoot_stretch | at most 80 mV | as undershoot | | schematic | printed only |
| trim_stretch | at most 0.5 % | no value | | schematic | printed only |
| model_agreement_mv (goal) | at most 15 mV | model not built | typical | model | open |

At fast_hot the loop deck printed 79.6 deg at 4 mA, but signoff voids that run because its
no-load part failed. At typical the loop bench also gives 72.1 deg at 0.5 mA, with crossings of 45.7 kHz (no load),
327 kHz (0.5 mA) and 995 kHz (4 mA); the psrr bench gives a GATE/VDD tracking of 0.91 at 1 MHz.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command; read
`signoff help`), ngspice with the kit's OSDI models, Tcl 8.6 with tcltest, and the IHP SG13G2 kit
under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF
OPEN` means that every failure is on `signoff/pending`.

Run the load step at typical and print its figures:

    make sim

Run the tests (the trim procedure's tcltest cases, then `signoff run` on every configuration in
`signoff/`, then the pending list); the last line counts the steps:

    make check

Other targets: `make ratios` regenerates `trim/ratios.tcl` from the divider netlist, and `make
step-codes` runs the step at trim codes 0 and 15 at slow_cold and writes `doc/step-codes.txt`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block; `kahvi_rail.spice` only wires them |
| `bench/` | ngspice decks step, loop, psrr, iq, dc, startup, cmp, and the trim bench in Tcl |
| `trim/` | `pick_code.tcl`, the divider-ratio table and its generator |
| `tests/` | tcltest cases of the trim procedure, case files, and the planted fault |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design notes, the review tables |
