* kahvi-rail start-up from a 10 us supply ramp, then a re-enable
.include ../circuit/kahvi_rail.spice

* regulator, code 8
xdut vdd 0 vref ibias en t3 t0 t0 t0 out kahvi_rail

* supply ramped up in 10 us, the reference following it to 0.6 V as an on-chip one would
vsup vdd 0 pwl(0 0 10u {vdd})
vr vrs 0 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg

* EN follows the supply through 1 kOhm, then is low from 40 to 41 us, 10 ns edges
ven ens 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 41u 0 41.01u {vdd})
ren ens en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* No external load: the overshoot then decays only through the divider bleed, the slowest case
* for settling and the highest peak. The idle NMOS mirror stays on OUT for its capacitance.
xlo1 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo2 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo3 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo4 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo5 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo6 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo7 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo8 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo9 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo10 out 0 0 0 sg13_lv_nmos w=4u l=0.5u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(en) v(vdd) v(xdut.xcore.trip) v(xdut.xcore.ovr)
tran 1n 60u 0 5n
let tend = time[length(time) - 1]
if tend < 60u * 0.999
  echo "Error: startup bench, the transient stopped at $&tend s"
  quit 1
end

* final values before the EN pulse and at the end of the run
let vfin = -1
let vfin2 = -1
meas tran vfin avg v(out) from=36u to=40u > /dev/null
meas tran vfin2 avg v(out) from=56u to=60u > /dev/null
if (vfin = -1) or (vfin2 = -1)
  echo "Error: startup bench, no final output value"
  quit 1
end

* check the start-up ends in regulation, not in a latched state
if (abs(vfin - 0.8) > 0.04) or (abs(vfin2 - 0.8) > 0.04)
  echo "Error: startup bench, OUT settles at $&vfin V after the ramp and $&vfin2 V after the re-enable, not regulating"
  quit 1
end

* check both are settled: inside the 1 % band over the last 2 us before each end
let dev = abs(v(out) - vfin) / vfin
let dev2 = abs(v(out) - vfin2) / vfin2
let dmax = -1
let dmax2 = -1
meas tran dmax max dev from=38u to=40u > /dev/null
meas tran dmax2 max dev2 from=58u to=60u > /dev/null
if (dmax = -1) or (dmax2 = -1) or (dmax >= 0.01) or (dmax2 >= 0.01)
  echo "Error: startup bench, OUT has not settled to 1 % by the end of a phase ($&dmax, $&dmax2)"
  quit 1
end

* time of the last exit from the 1 % band, from the ramp's start and from EN's return.
* A re-enable that never leaves the band counts as settled at once.
let tset = -1
let tset2 = 41.01u
let dout2 = -1
meas tran tset when dev=0.01 cross=last from=0 to=40u > /dev/null
meas tran dout2 max dev2 from=41.01u to=60u > /dev/null
if dout2 >= 0.01
  let tset2 = -1
  meas tran tset2 when dev2=0.01 cross=last from=41.01u to=60u > /dev/null
end
if (tset = -1) or (dout2 = -1) or (tset2 = -1)
  echo "Error: startup bench, OUT never crosses the 1 % band"
  quit 1
end

* peaks above the final values
let vpk = -1
let vpk2 = -1
meas tran vpk max v(out) from=0 to=40u > /dev/null
meas tran vpk2 max v(out) from=41u to=60u > /dev/null
if (vpk = -1) or (vpk2 = -1)
  echo "Error: startup bench, no output peak"
  quit 1
end
let settle_us = tset * 1e6
let reenable_settle_us = (tset2 - 41.01u) * 1e6
let overshoot_mv = (vpk - vfin) * 1000
let reenable_peak_mv = (vpk2 - vfin2) * 1000
if overshoot_mv < 0
  let overshoot_mv = 0
end
if reenable_peak_mv < 0
  let reenable_peak_mv = 0
end
* count TRIP and OVR pulses during the ramp and after the re-enable
let vh = v(vdd)[length(time) - 1] / 2
let tr = v(xdut.xcore.trip) gt vh
let ov = v(xdut.xcore.ovr) gt vh
let n = length(tr)
let tt = time[1,n-1]
let tr_up = (tr[1,n-1] - tr[0,n-2]) gt 0.5
let ov_up = (ov[1,n-1] - ov[0,n-2]) gt 0.5
let w1 = tt lt 40u
let w2 = tt ge 40u
let nn = length(tt)
let trip_pulses_ramp = mean(tr_up and w1) * nn
let ovr_pulses_ramp = mean(ov_up and w1) * nn
let trip_pulses_reenable = mean(tr_up and w2) * nn
let ovr_pulses_reenable = mean(ov_up and w2) * nn

let vout_v = vfin
echo "vout_v = $&vout_v"
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "reenable_peak_mv = $&reenable_peak_mv"
echo "reenable_settle_us = $&reenable_settle_us"
echo "trip_pulses_ramp = $&trip_pulses_ramp"
echo "ovr_pulses_ramp = $&ovr_pulses_ramp"
echo "trip_pulses_reenable = $&trip_pulses_reenable"
echo "ovr_pulses_reenable = $&ovr_pulses_reenable"
.endc
.end
