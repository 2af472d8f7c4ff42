* kahvi-rail light and slow load changes from no load, from a supply ramp
.include ../circuit/kahvi_rail.spice

* regulator, code 8
xdut vdd 0 vref ibias en t3 t0 t0 t0 out kahvi_rail

* supply ramped up in 10 us, the reference following it to 0.6 V as an on-chip one would;
* EN, bias and pins through source impedances
vsup vdd 0 pwl(0 0 10u {vdd})
vr vrs 0 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* load: the step bench's NMOS mirror, 1:10, from a PWL reference: 0 to 0.2 mA at 40 us and
* back at 45 us with 10 ns edges, then 0 to 4 mA from 55 to 75 us, held to 77 us
.param t1=40u t2=45u t3=55u t4=75u t5=77u
iref vdd lref pwl(0 0 {t1} 0 {t1+10n} 20u {t2} 20u {t2+10n} 0 {t3} 0 {t4} 400u {t5} 400u)
xld lref lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo1 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo2 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo3 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo4 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo5 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo6 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo7 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo8 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo9 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo10 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
vload out lm 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) i(vload) v(vdd) v(xdut.xcore.trip) v(xdut.xcore.ovr)
* a 5 ns step limit gives the extremes of a 2 ns limit within 0.2 mV
tran 50p 77u 0 5n
let tend = time[length(time) - 1]
if tend < 77u * 0.999
  echo "Error: light bench, the transient stopped at $&tend s"
  quit 1
end
let vh = v(vdd)[length(time) - 1] / 2

* check the idle state before the first change: OUT steady within 5 mV, TRIP and OVR low for 1 us
let idle_hi = -1
let idle_lo = -1
let trip_pre = -1
let ovr_pre = -1
meas tran idle_hi max v(out) from=39u to=39.99u > /dev/null
meas tran idle_lo min v(out) from=39u to=39.99u > /dev/null
meas tran trip_pre max v(xdut.xcore.trip) from=39u to=39.99u > /dev/null
meas tran ovr_pre max v(xdut.xcore.ovr) from=39u to=39.99u > /dev/null
if (idle_hi = -1) or (idle_lo = -1) or (trip_pre = -1) or (ovr_pre = -1)
  echo "Error: light bench, the idle window before the first change was not measured"
  quit 1
end
let idle_mv = (idle_hi - idle_lo) * 1000
if (idle_mv > 5) or (abs(idle_hi - 0.8) > 0.04) or (trip_pre > vh) or (ovr_pre > vh)
  echo "Error: light bench, OUT is not idle before the first change: $&idle_lo to $&idle_hi V over the last 1 us"
  quit 1
end

* extremes of OUT in each phase: 0.2 mA step, return to no load, 20 us ramp and hold
let a_lo = -1
let a_hi = -1
let b_lo = -1
let b_hi = -1
let c_lo = -1
let c_hi = -1
let load_top = -1
meas tran a_lo min v(out) from=40u to=45u > /dev/null
meas tran a_hi max v(out) from=40u to=45u > /dev/null
meas tran b_lo min v(out) from=45u to=55u > /dev/null
meas tran b_hi max v(out) from=45u to=55u > /dev/null
meas tran c_lo min v(out) from=55u to=77u > /dev/null
meas tran c_hi max v(out) from=55u to=77u > /dev/null
meas tran load_top avg i(vload) from=76u to=77u > /dev/null
if (a_lo = -1) or (a_hi = -1) or (b_lo = -1) or (b_hi = -1) or (c_lo = -1) or (c_hi = -1) or (load_top = -1)
  echo "Error: light bench, the extremes of OUT were not measured"
  quit 1
end

* rest at the end of each phase: OUT steady within 5 mV and TRIP and OVR low over the last 1 us
let rest_misses = 0
let w_lo = -1
let w_hi = -1
let w_tr = -1
let w_ov = -1
meas tran w_lo min v(out) from=44u to=45u > /dev/null
meas tran w_hi max v(out) from=44u to=45u > /dev/null
meas tran w_tr max v(xdut.xcore.trip) from=44u to=45u > /dev/null
meas tran w_ov max v(xdut.xcore.ovr) from=44u to=45u > /dev/null
if (w_lo = -1) or (w_hi = -1) or (w_tr = -1) or (w_ov = -1)
  echo "Error: light bench, the rest window at 0.2 mA was not measured"
  quit 1
end
let rest_a_mv = (w_hi - w_lo) * 1000
if (rest_a_mv > 5) or (w_tr > vh) or (w_ov > vh)
  let rest_misses = rest_misses + 1
  echo "not at rest at the end of the 0.2 mA hold: OUT $&w_lo to $&w_hi V"
end
let w_lo = -1
let w_hi = -1
let w_tr = -1
let w_ov = -1
meas tran w_lo min v(out) from=54u to=55u > /dev/null
meas tran w_hi max v(out) from=54u to=55u > /dev/null
meas tran w_tr max v(xdut.xcore.trip) from=54u to=55u > /dev/null
meas tran w_ov max v(xdut.xcore.ovr) from=54u to=55u > /dev/null
if (w_lo = -1) or (w_hi = -1) or (w_tr = -1) or (w_ov = -1)
  echo "Error: light bench, the rest window at no load was not measured"
  quit 1
end
let rest_b_mv = (w_hi - w_lo) * 1000
if (rest_b_mv > 5) or (w_tr > vh) or (w_ov > vh)
  let rest_misses = rest_misses + 1
  echo "not at rest at the end of the no-load hold: OUT $&w_lo to $&w_hi V"
end
let w_lo = -1
let w_hi = -1
let w_tr = -1
let w_ov = -1
meas tran w_lo min v(out) from=76u to=77u > /dev/null
meas tran w_hi max v(out) from=76u to=77u > /dev/null
meas tran w_tr max v(xdut.xcore.trip) from=76u to=77u > /dev/null
meas tran w_ov max v(xdut.xcore.ovr) from=76u to=77u > /dev/null
if (w_lo = -1) or (w_hi = -1) or (w_tr = -1) or (w_ov = -1)
  echo "Error: light bench, the rest window at 4 mA was not measured"
  quit 1
end
let rest_c_mv = (w_hi - w_lo) * 1000
if (rest_c_mv > 5) or (w_tr > vh) or (w_ov > vh)
  let rest_misses = rest_misses + 1
  echo "not at rest at the end of the 4 mA hold: OUT $&w_lo to $&w_hi V"
end

* count TRIP and OVR pulses in each phase
let tr = v(xdut.xcore.trip) gt vh
let cl = v(xdut.xcore.ovr) gt vh
let n = length(tr)
let tt = time[1,n-1]
let tr_up = (tr[1,n-1] - tr[0,n-2]) gt 0.5
let cl_up = (cl[1,n-1] - cl[0,n-2]) gt 0.5
let wa = (tt ge 40u) and (tt lt 45u)
let wb = (tt ge 45u) and (tt lt 55u)
let wc = (tt ge 55u)
let nn = length(tt)
let trips_a = mean(tr_up and wa) * nn
let trips_b = mean(tr_up and wb) * nn
let trips_c = mean(tr_up and wc) * nn
let ovrs_a = mean(cl_up and wa) * nn
let ovrs_b = mean(cl_up and wb) * nn
let ovrs_c = mean(cl_up and wc) * nn

* report: the worst distance of OUT from 0.8 V over all three phases
let out_min = a_lo
if b_lo < out_min
  let out_min = b_lo
end
if c_lo < out_min
  let out_min = c_lo
end
let out_max = a_hi
if b_hi > out_max
  let out_max = b_hi
end
if c_hi > out_max
  let out_max = c_hi
end
let excursion_mv = (out_max - 0.8) * 1000
if (0.8 - out_min) * 1000 > excursion_mv
  let excursion_mv = (0.8 - out_min) * 1000
end
let load_top_ma = load_top * 1000
echo "excursion_mv = $&excursion_mv"
echo "rest_misses = $&rest_misses"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
echo "step_min_v = $&a_lo"
echo "step_max_v = $&a_hi"
echo "return_min_v = $&b_lo"
echo "return_max_v = $&b_hi"
echo "ramp_min_v = $&c_lo"
echo "ramp_max_v = $&c_hi"
echo "load_top_ma = $&load_top_ma"
echo "rest_step_mv = $&rest_a_mv"
echo "rest_return_mv = $&rest_b_mv"
echo "rest_ramp_mv = $&rest_c_mv"
echo "trip_pulses_step = $&trips_a"
echo "trip_pulses_return = $&trips_b"
echo "trip_pulses_ramp = $&trips_c"
echo "ovr_pulses_step = $&ovrs_a"
echo "ovr_pulses_return = $&ovrs_b"
echo "ovr_pulses_ramp = $&ovrs_c"
.endc
.end
