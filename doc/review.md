# Review table

Each fault found in the review of the plan is covered by a run. The figures are from the full
`signoff run` of the schematic netlists that the README's results table quotes, at typical
unless a corner is named; a bench that stopped with an error gives no value.

| Fault | What covers it | Figure now | State |
|---|---|---|---|
| R1, no-load output pole from gout, load-tracked ea | loop bench: margins and crossings at 0, 0.5 and 4 mA | 62.9 deg at 45.7 kHz, 72.1 deg at 327 kHz, 87.9 deg at 995 kHz at typical; no value at slow_cold (OUT at 1.03 V at the operating point) | met at typical only |
| R2, PSRR at 1 MHz | psrr bench: PSRR at 1 MHz, 4 mA, and GATE/VDD tracking | -10.5 dB, tracking 0.91 (typical); -13.2 dB, 0.78 (slow_cold) | missed |
| R3, follower headroom at slow_cold, 4 mA | dc bench: lowest EA_OUT over 0-4 mA at every corner | no value: the dc bench stops at 1 mA where OUT cycles 441 mV peak to peak | open |
| R4, fast path landing, one TRIP pulse a rising edge | step bench: trip_pulses_rise, trip_pulses_fall, clamp_pulses_rise, clamp_pulses_fall | 18 TRIP pulses after the rising edge and 25 clamp pulses after the falling edge at typical | missed |
| R5, ea settling with the fast path moving the Miller charge | step bench: ea_settle_rise_ns, ea_settle_fall_ns beside settle_ns | settle_ns 989 ns at typical; EA_OUT does not settle inside the 1 us window | missed |
| R6, comparator speed and trip depth | cmp bench (delay on the 24 mV/ns ramp through the loaded divider; offset over 32 mismatch samples); `make step-codes` for codes 0 and 15 at slow_cold | delay 3.66 ns (typical), 3.93 ns (slow_cold), 3.97 ns (fast_hot) against 0.45 ns; trip depth 159 mV; offset sigma 1.9 mV; `make step-codes` at slow_cold: no value at codes 0 and 15 (operating point not found) | missed |
| R7, start-up and re-enable | startup bench: settle_us, overshoot_mv, reenable_peak_mv | no value: OUT ends near 0.955 V after the ramp and after the re-enable | missed |

The cmp bench figures are from `signoff sim signoff/kahvi-rail.toml cmp` and plain ngspice runs
of the same deck at the three corners; the full run does not run the cmp bench, as no locked row
uses it.
