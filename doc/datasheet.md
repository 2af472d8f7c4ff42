# kahvi-rail datasheet

kahvi-rail is a capacitor-less 0.8 V low-dropout regulator for an always-on domain, on IHP SG13G2
with sg13_lv devices. It takes a 1.08 to 1.32 V supply and delivers 0 to 4 mA from -20 to 85 C,
with 40 pF of cap_cmim on OUT inside the cell, so you need no capacitor of your own. A slow
error-amplifier loop sets the output, and a fast path (a static comparator 50 mV below target that
drives a current sink on the pass gate, and an overshoot comparator that drives a clamp) takes
large load steps. This cut is not signed off: read the electrical characteristics before you rely
on a figure, and `signoff/pending` for every open row.

## Design

The error amplifier (ea) is a two-stage Miller amplifier with a PMOS input pair in weak
inversion, a 10 pF Miller capacitor with a 5 kOhm nulling resistor, and a plain NMOS second stage.
Its tail and its second stage are fed from copies of the pass current (1/2000 and 1/100), so its
bandwidth follows the load, and an adaptively biased replica pair raises the tail with the error.
A PMOS source follower drives the gate of the pass device (4000/0.13 um in 400 fingers). The
follower's fixed current source and the ea's load source have their gates held to VSS above
100 kHz, so GATE follows the supply at high frequency.

The trip comparator (cmp) compares the divider tap FC with VREFS and asserts TRIP when OUT falls
about 50 mV below target. While TRIP is high the sink pulls GATE toward the level that a
1/2000 replica of the pass sets for 4 mA, and a quarter of its pull lands on the ea's X node so
that EA_OUT follows. The overshoot comparator (cmpo) asserts OVR when OUT rises about 26 mV
above target (50 mV with its offset), and the clamp then lifts GATE by a current scaled to the
pass current above 0.5 mA. The soft start filters VREF into VREFS, holds the pass off until the
supply has headroom for the ea, and releases TRIP and OVR once VREFS is within 3 % of VREF
(READY).

The rppd divider (84 units) sets FB at 0.75 of OUT, FC above it and FO below it; four trim pins
short 8, 4, 2 and 1 units below the taps, about 0.39 % a code.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 V | supply and ground |
| VREF | input | 0.6 V | reference, from a reference block or the bench |
| IBIAS | input | 1 uA into the pin | bias current into an on-cell NMOS diode (2/2 um); it must be present before EN is driven high |
| EN | input | 0 or VDD | enable; low turns the bias off, holds the pass off and resets the soft start. Drive EN high only once IBIAS is present: with EN high and no bias current the pass is not held off, and OUT can rise to VDD |
| TRIM3..TRIM0 | input | 0 or VDD | trim code 0 to 15, 8 nominal |
| OUT | output | 0.8 V | regulated output, 0 to 4 mA |

## Electrical characteristics

Limits are the specification's. Figures are the worst over typical (tt, 1.2 V, 27 C), slow_cold
(ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C), with five fixed-seed mismatch samples where a
row names them, from `signoff run signoff/kahvi-rail.toml` on this cut (schematic netlists with
estimated wire loads) and, for the model rows, from `signoff sim signoff/kahvi-rail.toml model
--corner typical`. "No value" means the bench stopped with an error at some corner.

| Parameter | Limit | Worst figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| Undershoot, 0 to 4 mA in 10 ns, typical alone (function_tt) | at most 120 mV | 89.5 mV | typical | schematic | step bench | met |
| Undershoot, 0 to 4 mA and 2 to 4 mA, every corner | at most 120 mV | 630 mV (typical 87 to 174 mV) | slow_cold | schematic | step bench | missed |
| Overshoot, 4 to 0.5 mA and 4 to 2 mA | at most 80 mV | 460 mV (typical 390 to 397 mV) | slow_cold | schematic | step bench | missed |
| Settling to 1 % after either edge | at most 150 ns | no value (OUT not back after the falling edge) | all | schematic | step bench | missed |
| Phase margin, no external load | at least 45 deg | 67.4 deg at 38 kHz typical, 72.9 deg slow_cold, no value at fast_hot | fast_hot | schematic | loop bench | missed |
| Phase margin, 4 mA | at least 45 deg | 104.9 deg slow_cold, 111.1 deg typical, no value at fast_hot | fast_hot | schematic | loop bench | missed |
| PSRR at 1 MHz, 4 mA | at least 18 dB | -14.2 dB (typical -10.1 dB) | slow_cold | schematic | psrr bench | missed |
| Quiescent current, no load | at most 60 uA | 50.7 uA | typical | schematic | iq bench | met |
| Output error at mid code, 0 to 4 mA (function) | at most 3 % | 6.9 % (typical 0.15 %, slow_cold 0.24 %) | fast_hot | schematic | dc bench | missed |
| Output error after trim | at most 1 % | missed: with the code held at 8, OUT at no load and 85 C lies above the 1 % band at typical process (0.8137 V at 1.32 V) and at fast process (5.4 % at 1.08 V, 6.9 % at fast_hot), the no-load rest of the function row; CI gives no figure (runs capped) | typical and fast_hot | schematic | scratch start-up transients at 85 C cut at 40 us, and the dc bench at fast_hot | missed |
| Start-up settling from a 10 us ramp | at most 20 us | no value (27 us from the start of the ramp in scratch runs; the re-enable does not settle) | all | schematic | startup bench | missed |
| Start-up overshoot | at most 80 mV | no value (371 mV at typical in a scratch run) | all | schematic | startup bench | missed |
| Light and slow load changes from no load: 0 to 0.2 mA and back in 10 ns, 0 to 4 mA in 20 us (light_band) | within 120 mV of 0.8 V | 394.9 mV (OUT 0.748 to 1.195 V); slow_cold 276.3 mV; no value at fast_hot | typical | schematic | light bench | missed |
| Holds of the light bench not at rest at their end (light_rest) | none | 2 of 3 at typical and slow_cold | typical, slow_cold | schematic | light bench | missed |
| Model undershoot | at most 120 mV | 97.5 mV | typical | model | model bench | met |
| Model settling | at most 150 ns | no value (OUT 1.197 V at the end of the falling edge's window; 754 ns after the rising edge) | typical | model | model bench | missed |
| Model agreement with function_tt (goal) | at most 15 mV | 8.0 mV | typical | model and schematic | model and step benches | met |

The extracted core was simulated once in the load step at typical (scratch run, not in CI):
110.3 mV of undershoot and 389.9 mV of overshoot.

Slow and light load changes throw OUT out of the 120 mV band in this cut. Every trip of the
comparator lets the sink pull GATE to its 4 mA level, whatever the load. From no load, a 0.2 mA
step lifts OUT to about 1.05 V in a 130 to 150 ns sawtooth until the error amplifier reaches the
load (about 4.5 us at typical), a 0 to 4 mA ramp over 20 us reaches 1.09 V, and once a light load
is removed OUT stays near 1.19 V for several microseconds, because the clamp acts only above
0.5 mA of pass current (light bench, typical). A 0 to 1 mA step behaves the same way (OUT up to
0.96 V, scratch run at typical). Do not rely on the band for any load change other than the
rows in the table.

## Curves

The plots are drawn by `make plots` (`scripts/plots.tcl`) from runs of the benches at typical on
the schematic, without mismatch. Each names its bench in its title.

![Load step](plot-step.png)

The load step at typical: OUT, GATE and TRIP around the 0 to 4 mA edge at 40 us and the 4 to
0.5 mA edge at 41 us. The undershoot is held by the sink, which then takes turns with the slow
loop (20 TRIP pulses). After the falling edge the follower holds GATE while EA_OUT is at its 4 mA
level, and OUT rises to 1.18 V before the ea slews (the overshoot row is open).

![Loop gain](plot-loop.png)

Loop gain with the loop opened at the ea's input (Tian's probe) at no load and at 4 mA.

![PSRR](plot-psrr.png)

PSRR at 4 mA from an AC analysis at the settled operating point. It falls below 18 dB above about
20 kHz, and reads -10 dB at 1 MHz (the PSRR row is open).

![Start-up](plot-startup.png)

Start-up from a 10 us supply ramp, then EN low from 40 to 41 us.

![Trim](plot-trim.png)

OUT against the trim code at no load and at 2 mA.

![Layout of the core](layout-core.png)

The drawn core (224.6 x 144.3 um): pass device, sink and clamp, both comparators and the divider,
wired in one cell.

## Port from the 65 nm original

The loop follows *Output-capacitorless LDO with a high-slew-rate static comparator* (a 65 nm
thesis; its chapter 4 for the loop and sections 5.1 to 5.3 for the amplifier, comparator and
current sink). The port changed these:

| Topic | Original | kahvi-rail | Why |
|---|---|---|---|
| Supply and output | 0.9 V in, 0.6 V out, 5 pF load | 1.08 to 1.32 V in, 0.8 V out, 40 pF of cap_cmim on OUT | the always-on domain's 0.8 V rail; sg13_lv thresholds near 0.4 V leave no room for a 0.9 V supply with a PMOS-input ea at VREF 0.6 V |
| Reference and feedback | VREF equal to the output | VREF 0.6 V, FB at 0.75 of OUT | the reference block's 0.6 V; a weak-inversion PMOS pair at 0.6 V needs about 0.45 V above it |
| Trip threshold | 50 mV below target | FC tap at 0.752 V (48 mV below), 66 mV below target with the comparator's offset and delay at typical (cmp bench) | the comparator's static current buys a 0.9 ns delay on the 24 mV/ns fall of a 4 mA step into 40 pF |
| Overshoot threshold | none; the current sink alone | FO tap at 0.826 V, about 50 mV above target at OVR | the falling edge from 4 mA needs its own path |
| Compensation | Miller 5 pF with 16.11 kOhm, 1.29 MHz, 59 deg | Miller 10 pF with a 5 kOhm rppd, tail 12.5 nA plus 1/2000 of the pass current: 38 kHz at no load, 1.29 MHz at 4 mA | the output pole moves from about 100 kHz at no load to tens of MHz at 4 mA, so the crossing must follow the load |
| Headroom | not an issue at 0.9 V and 0.6 V out | GATE at 4 mA is 0.54 V at slow_cold (pass bench), so EA_OUT must reach about 0.1 V there through the follower | the follower and pass chain limit the slow corner |
| Sizing | sized for 5 pF and 4 mA at 0.9 V | pass 4000/0.13 um in 400 fingers of 10 um, follower 200/1 um, trip comparator 18.6 uA static | 40 pF and 10 ns edges set the sink and comparator speed; the pass L is the shortest for its Vsg at slow_cold |

## Trim

The code is picked once per part at 1.2 V, 27 C and 2 mA, from one reading of OUT at mid code
(8), and then held. `trim/pick_code.tcl` predicts OUT for every code from the divider ratios in
`trim/ratios.tcl` (generated from the divider netlist by `make ratios`) and picks the code nearest
0.8 V; on a tie the code nearer 8 wins, then the lower code. A reading that is not exactly one finite number is refused. The
trim row is missed: with the code held at 8, OUT at no load and 85 C lies above the 1 % band at
typical and fast process, the no-load rest of the function row. CI gives no figure for it,
because a sample of the trim bench needs more than 6 minutes and its runs are capped (pending
list).

## Start-up and enable

From a supply ramp, the soft start holds the ea's X node and VREFS at VSS until a PMOS sensing VDD
against VREF turns on (VDD about 0.93 V at typical). The pass stays off during that time. VREFS
then rises through 200 kOhm onto the soft-start capacitor, and READY releases TRIP and OVR once
VREFS is within 3 % of VREF. While EN is low, the bias is off, GATE and EA_OUT are pulled to VDD,
and OUT falls through the divider's 20 uA. The start-up rows are not met. From a 10 us supply
ramp the nominal sample reaches regulation at typical and slow_cold, after overshooting to about
1.17 V at typical and settling 27 us from the start of the ramp (scratch runs of the startup
deck on the schematic). At no load and -20 C, fast parts
and some mismatch samples stay in a TRIP sawtooth instead (pending list), and after a re-enable
OUT does not settle within 19 us. Do not rely on a bounded start-up overshoot in this cut.
