# kahvi-rail

kahvi-rail is a capacitor-less 0.8 V low-dropout regulator for the always-on domain of a wearable
biosignal chip, on IHP SG13G2 with sg13_lv devices and 40 pF of on-chip cap_cmim. It supplies
0 to 4 mA from a 1.08 to 1.32 V supply, from -20 to 85 C. The loop ports a published 65 nm
fast-transient design (*Output-capacitorless LDO with a high-slew-rate static comparator*): a
slow, accurate error-amplifier loop sets the DC output, and a comparator-driven fast path acts
only on large load steps.

This is the fourth transistor cut. It is not signed off. From a 10 us supply ramp the nominal sample
reaches regulation at typical and slow_cold; at no load and -20 C, fast parts and some mismatch
samples stay in a TRIP sawtooth instead (pending list), and at fast_hot OUT rests 6.9 % high at no
load. It holds the 0 to 4 mA step within 89.5 mV at typical (function_tt, met), its DC error is
0.15 % at typical and 0.24 % at slow_cold, and its loop margins are 67 to 111 deg where they could
be read. It misses the start-up rows, the 4 to 0.5 mA edge, PSRR, settling, trim, the no-load output
at fast_hot (6.9 %) and the light-load rows: any trip lands GATE at the 4 mA level, so slow and
light load changes throw OUT out of the 120 mV band. The core is drawn as one cell that places and
wires the pass device, the sink and clamp, both comparators and the divider, and it passes DRC and
LVS. The real-number SystemVerilog model takes its parameters from block runs and agrees with the
transistors' undershoot within 8 mV at typical. Every open row is listed in `signoff/pending`; the
user guide is `doc/datasheet.md`.

## Block diagram

```
 VREF ──► softstart ──► VREFS ─────────┬────────────────┬───────────────────┐
          (200 kOhm, 6.7 pF; holds     │                │                   │
           VREFS and X at VSS until    ▼                ▼                   ▼
           VDD has headroom    ea (two-stage Miller,   cmp (FC < VREFS,     cmpo (FO > VREFS,
           or EN is low)       tail and second        lead from FC)        lead from FO, biased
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
| IBIAS | input | 1 uA into the pin | bias current; it must be present before EN is driven high |
| EN | input | 0 or VDD | enable; low turns the bias off and resets the soft start. Drive EN high only once IBIAS is present: with EN high and no bias current the pass is not held off, and OUT can rise to VDD |
| TRIM3..TRIM0 | input | 0 or VDD | trim code 0-15, code 8 nominal, about 0.39 % a step |
| OUT | output | 0.8 V | regulated output, 0 to 4 mA |

## Results

Figures from full runs of `signoff run signoff/kahvi-rail.toml` on this cut's schematic netlists
at typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C), with
five fixed-seed mismatch samples where the row asks for them (eight for trim), and the model rows
from `signoff sim signoff/kahvi-rail.toml model --corner typical`. Every transient bench starts
from a 10 us supply ramp and checks that OUT is idle before its event. "No value" means the bench
stopped with an error, which counts as a failure; the reasons, read from run logs and waveforms,
are in `signoff/pending`.

The light_band and light_rest rows are the project's own and sit in `signoff/kahvi-rail.toml`. The
120 mV window of the specification's load step applies to every gentler or smaller change within 0 to
4 mA, so the light bench steps the load from no load to 0.2 mA and back with 10 ns edges and then
ramps it to 4 mA over 20 us, and asks OUT to stay within 0.68 to 0.92 V and to be at rest at the
end of each hold.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt | at most 120 mV | 89.5 mV | typical | schematic | met |
| iq | at most 60 uA | 50.7 uA | typical | schematic | met |
| undershoot | at most 120 mV | 630 mV; typical 87-174 mV; one slow_cold sample and fast_hot not idle | slow_cold | schematic | missed |
| overshoot | at most 80 mV | 460 mV; typical 390-397 mV; no value at fast_hot | slow_cold | schematic | missed |
| settle | at most 150 ns | no value: OUT not back within 1 % after the falling edge | all | schematic | missed |
| pm_noload | at least 45 deg | 67.4 deg typical, 72.9 deg slow_cold; no value at fast_hot (OUT 0.855 V at no load) | fast_hot | schematic | missed |
| pm_4ma | at least 45 deg | 104.9 deg slow_cold, 111.1 typical; no value at fast_hot (the bench fails on its no-load part) | fast_hot | schematic | missed |
| psrr | at least 18 dB | -14.2 dB; -10.1 typical | slow_cold | schematic | missed |
| trim | at most 1.0 % | missed: with the code held at 8, OUT at no load and 85 C lies above the 1 % band at typical process (0.8137 V at 1.32 V) and at fast process (5.4 % at 1.08 V, 6.9 % at fast_hot), from scratch start-up transients at 85 C and the dc bench; no figure in CI (runs capped at 12 s) | typical, fast_hot | schematic | missed |
| untrimmed (stretch) | reported | no value | all | schematic | printed only |
| function | at most 3.0 % | 6.9 %; typical 0.15 %, slow_cold 0.24 % | fast_hot | schematic | missed |
| startup_settle | at most 20 us | no value (re-enable not regulating) | all | schematic | missed |
| startup_overshoot | at most 80 mV | no value | all | schematic | missed |
| light_band | within 120 mV of 0.8 V | 394.9 mV (OUT 0.748 to 1.195 V); slow_cold 276.3 mV; no value at fast_hot (not idle) | typical | schematic | missed |
| light_rest | no hold of the light bench unsettled | 2 of 3 at typical and slow_cold; no value at fast_hot | typical, slow_cold | schematic | missed |
| model_undershoot | at most 120 mV | 97.5 mV | typical | model | met |
| model_settle | at most 150 ns | no value: OUT 1.197 V at the end of the falling edge's window (754 ns after the rising edge) | typical | model | missed |
| undershoot_stretch | at most 80 mV | as undershoot | | schematic | printed only |
| trim_stretch | at most 0.5 % | no value | | schematic | printed only |
| model_agreement_mv (goal) | at most 15 mV | 8.0 mV (97.5 against 89.5 mV) | typical | model and schematic | met |

Planted faults: `cmp_tail_wide` (the trip comparator's input tail ten times wide) is aimed at iq and
is caught (191 uA); `lead_to_vss` (the trip comparator's lead returned to VSS) is aimed at
function_tt and is caught (122.4 mV); `sink_shift_wide` (the sink's level-shift device drawn ten
times wide) is aimed at the model's undershoot and is caught (799.6 mV in the model); `no_well_ties`
(the pass device drawn without its NWell ties) is caught by DRC (LU.a) in the pass block's
configuration. `sink_switch_narrow` (the sink switch at a tenth of its width, 96.7 mV) is a listed
miss, and `swapped_ea_inputs` cannot be judged while pm_4ma has no value at fast_hot.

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
| core | 224.6 x 144.3 | OUT at which TRIP rises through the drawn FC tap, 735 to 770 mV | 752-754 mV at typical and slow_cold, 744.8 mV at fast_hot |

The block figures are from runs of each configuration. The core places the five blocks and wires
FC, FO, TRIP, OVR, GATE, the sense lines and OUT between them (2105 fF of wiring, 160 fF more than
the blocks alone). A scratch step run at typical on the core's extracted netlist gave 110.3 mV of
undershoot; the regulator's configuration still simulates the schematic (pending list).
`make layout-rules` measures LU.b (farthest NMOS Activ 7.7 um from a substrate tie, at most 20 um)
and the Metal1 and Metal2 wide-line spacing (no line wider than 10 um; M1.e and M2.e met) on the
six cells. Pictures: `doc/layout-*.png`.

Block benches outside the rows, from `make mismatch-blocks` (five samples at typical) and the
corner crossings (`make crossings`, recorded in `doc/corner-crossings.md`, 8 of 40 runs failing):

| Bench | Figures |
|---|---|
| cmp | 0.80-1.01 ns from FC crossing VREFS to TRIP, OUT 64-70 mV low at the trip, offset -5.4 to 5.0 mV (sigma 3.9 mV), 18.3-19.5 uA |
| cmpo | 0.90-1.09 ns at 4 mA bias, OUT 45-51 mV high at OVR, offset -5.3 to 1.7 mV (sigma 3.0 mV), 1.4-2.2 uA at no load |

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command; read
`signoff help`), ngspice with the kit's OSDI models, KLayout, Icarus Verilog, Tcl 8.6 with tcltest, and the IHP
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

Extract the model's parameters from block runs at typical and run its load step in Icarus
(`iverilog -g2012`), printing model.undershoot_mv and model.settle_ns:

    make model

Draw the datasheet's plots into `doc/` from bench runs at typical (installs gnuplot from Debian's
packages when it is missing):

    make plots

Other targets: `make ratios` regenerates `trim/ratios.tcl` from the divider netlist, `make
step-codes` runs the step at trim codes 0 and 15 at slow_cold and writes `doc/step-codes.txt`,
`make crossings` runs each block's bench at the corner crossings and writes
`doc/corner-crossings.md` (it exits 1 while any crossing fails), and `make mismatch-blocks` runs
the two comparators over five mismatch samples.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block; `kahvi_rail.spice` and `core.spice` only wire them |
| `layout/` | KLayout scripts of the kit's PCells for the drawn blocks and the core, their shared helpers (`common.py`), and `rules.py`, which measures LU.b and the wide-line spacing on them |
| `bench/` | ngspice decks of the whole regulator (step, light, loop, psrr, iq, dc, startup, pulse), block decks (cmp, cmpo, ea, softstart, core), and the trim and model benches in Tcl with their ngspice runner (`spice.tcl`) |
| `model/` | the real-number SystemVerilog model, its self-checking testbench and the parameter extraction |
| `trim/` | `pick_code.tcl`, the divider-ratio table and its generator |
| `scripts/` | the check run by CI, the corner-crossing runs, the plot generator and the step at extreme codes |
| `tests/` | tcltest cases of the trim procedure and the model's parameter extraction, their case files, and the planted faults |
| `signoff/` | the locked limits, the regulator's configuration, one configuration for each drawn block and the core, and the pending list |
| `doc/` | the datasheet, design notes, the design review table, the corner-crossing record, plots and layout pictures |
