* kahvi-rail load step 0 -> 4 -> 0.5 mA, 10 ns edges, from a supply ramp
.include ../circuit/kahvi_rail.spice

* regulator at trim code {code}, 8 unless a run sets it
.param code=8
xdut vdd 0 vref ibias en t3 t2 t1 t0 out kahvi_rail
vt3 ts3 0 pwl(0 0 10u {vdd*floor(code/8)})
vt2 ts2 0 pwl(0 0 10u {vdd*floor(code/4 - 2*floor(code/8))})
vt1 ts1 0 pwl(0 0 10u {vdd*floor(code/2 - 2*floor(code/4))})
vt0 ts0 0 pwl(0 0 10u {vdd*(code - 2*floor(code/2))})
rt3 ts3 t3 1k
rt2 ts2 t2 1k
rt1 ts1 t1 1k
rt0 ts0 t0 1k

* supply ramped up in 10 us, the reference following it to 0.6 V as an on-chip one would;
* EN, bias and pins through source impedances
vsup vdd 0 pwl(0 0 10u {vdd})
vr vrs 0 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k

* load: NMOS mirror 1:10 fed from a PWL reference with 10 ns edges: 0 to 4 mA at 40 us, to
* 0.5 mA at 41 us, then 0.5 to 2 mA at 42 us, 2 to 4 mA at 43 us and 4 to 2 mA at 44 us
.param t1=40u t2=41u t3=42u t4=43u t5=44u t6=45u
iref vdd lref pwl(0 0 {t1} 0 {t1+10n} 400u {t2} 400u {t2+10n} 50u {t3} 50u {t3+10n} 200u
+ {t4} 200u {t4+10n} 400u {t5} 400u {t5+10n} 200u {t6} 200u)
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
save v(out) i(vload) v(xdut.xcore.trip) v(xdut.xcore.ovr) v(xdut.xcore.ea_out) v(vdd)
tran 50p 45u 0 0.5n
let tend = time[length(time) - 1]
if tend < 45u * 0.999
  echo "Error: step bench, the transient stopped at $&tend s"
  quit 1
end

* edge times, as in the load source
let t1 = 40u
let t2 = 41u
let t3 = 42u
let t4 = 43u
let t5 = 44u
let t6 = 45u
let t4_e = t4 - 10n
let t5_e = t5 - 10n
let t6_e = t6 - 10n
let t4_w = t4 - 0.1u
let t5_w = t5 - 0.1u
let t6_w = t6 - 0.1u
let t1_h = t1 + 0.5u
let t2_e = t2 - 10n
let t2_h = t2 + 0.5u
let t3_e = t3 - 10n
let t2_w = t2 - 0.1u
let t3_w = t3 - 0.1u

* check the idle state before the step: OUT steady within 5 mV, TRIP and OVR low for 1 us
let vh = v(vdd)[length(time) - 1] / 2
let idle_hi = -1
let idle_lo = -1
let trip_pre = -1
let ovr_pre = -1
meas tran idle_hi max v(out) from=39u to=39.99u > /dev/null
meas tran idle_lo min v(out) from=39u to=39.99u > /dev/null
meas tran trip_pre max v(xdut.xcore.trip) from=39u to=39.99u > /dev/null
meas tran ovr_pre max v(xdut.xcore.ovr) from=39u to=39.99u > /dev/null
if (idle_hi = -1) or (idle_lo = -1) or (trip_pre = -1) or (ovr_pre = -1)
  echo "Error: step bench, the idle window before the step was not measured"
  quit 1
end
let idle_mv = (idle_hi - idle_lo) * 1000
if (idle_mv > 5) or (abs(idle_hi - 0.8) > 0.04)
  echo "Error: step bench, OUT is not idle before the step: $&idle_lo to $&idle_hi V over the last 1 us"
  quit 1
end
if (trip_pre > vh) or (ovr_pre > vh)
  echo "Error: step bench, TRIP or OVR fired in the last 1 us before the step"
  quit 1
end

* levels before, during and after the high load
let load_hi = -1
let load_lo = -1
let v_pre = -1
let v_hi = -1
let v_lo = -1
let v_min = -1
let v_max = -1
meas tran load_hi avg i(vload) from=$&t1_h to=$&t2_e > /dev/null
meas tran load_lo avg i(vload) from=$&t2_h to=$&t3_e > /dev/null
meas tran v_pre avg v(out) from=39.9u to=39.99u > /dev/null
meas tran v_hi avg v(out) from=$&t2_w to=$&t2_e > /dev/null
meas tran v_lo avg v(out) from=$&t3_w to=$&t3_e > /dev/null
meas tran v_min min v(out) from=$&t1 to=$&t2 > /dev/null
meas tran v_max max v(out) from=$&t2 to=$&t3 > /dev/null
if (load_hi = -1) or (load_lo = -1) or (v_pre = -1) or (v_hi = -1) or (v_lo = -1) or (v_min = -1) or (v_max = -1)
  echo "Error: step bench, a level around the load step was not measured"
  quit 1
end

* time of the last exit from the 1 % band of each final value; a run that never leaves the
* band counts as settled at the edge
let dev_hi = abs(v(out) - v_hi) / v_hi
let dev_lo = abs(v(out) - v_lo) / v_lo
let d_hi = -1
let d_lo = -1
meas tran d_hi max dev_hi from=$&t1 to=$&t2_e > /dev/null
meas tran d_lo max dev_lo from=$&t2 to=$&t3_e > /dev/null
if (d_hi = -1) or (d_lo = -1)
  echo "Error: step bench, the settling band was not measured"
  quit 1
end
let t_out_hi = t1
let t_out_lo = t2
if d_hi >= 0.01
  let t_out_hi = -1
  meas tran t_out_hi when dev_hi=0.01 cross=last from=$&t1 to=$&t2_e > /dev/null
end
if d_lo >= 0.01
  let t_out_lo = -1
  meas tran t_out_lo when dev_lo=0.01 cross=last from=$&t2 to=$&t3_e > /dev/null
end
if (t_out_hi = -1) or (t_out_lo = -1)
  echo "Error: step bench, no crossing of the 1 % band found"
  quit 1
end

* EA_OUT settling within 1 % of its travel after each edge
let ea_pre = -1
let ea_hi = -1
let ea_lo = -1
meas tran ea_pre avg v(xdut.xcore.ea_out) from=39.9u to=39.99u > /dev/null
meas tran ea_hi avg v(xdut.xcore.ea_out) from=$&t2_w to=$&t2_e > /dev/null
meas tran ea_lo avg v(xdut.xcore.ea_out) from=$&t3_w to=$&t3_e > /dev/null
if (ea_pre = -1) or (ea_hi = -1) or (ea_lo = -1)
  echo "Error: step bench, EA_OUT levels were not measured"
  quit 1
end
let dea_hi = abs(v(xdut.xcore.ea_out) - ea_hi) / abs(ea_hi - ea_pre)
let dea_lo = abs(v(xdut.xcore.ea_out) - ea_lo) / abs(ea_lo - ea_hi)
let t_ea_hi = t1
let t_ea_lo = t2
let e_hi = -1
let e_lo = -1
meas tran e_hi max dea_hi from=$&t1 to=$&t2_e > /dev/null
meas tran e_lo max dea_lo from=$&t2 to=$&t3_e > /dev/null
if e_hi >= 0.01
  let t_ea_hi = -1
  meas tran t_ea_hi when dea_hi=0.01 cross=last from=$&t1 to=$&t2_e > /dev/null
end
if e_lo >= 0.01
  let t_ea_lo = -1
  meas tran t_ea_lo when dea_lo=0.01 cross=last from=$&t2 to=$&t3_e > /dev/null
end

* count TRIP and OVR pulses in each edge's window
let tr = v(xdut.xcore.trip) gt vh
let cl = v(xdut.xcore.ovr) gt vh
let n = length(tr)
let tt = time[1,n-1]
let tr_up = (tr[1,n-1] - tr[0,n-2]) gt 0.5
let cl_up = (cl[1,n-1] - cl[0,n-2]) gt 0.5
let w1 = (tt ge t1) and (tt lt t2)
let w2 = (tt ge t2) and (tt lt t3)
let nn = length(tt)
let trips_rise = mean(tr_up and w1) * nn
let trips_fall = mean(tr_up and w2) * nn
let clamps_rise = mean(cl_up and w1) * nn
let clamps_fall = mean(cl_up and w2) * nn


* the 2 to 4 mA and 4 to 2 mA edges, from the 2 mA state reached after 42 us
let v_m2 = -1
let v_m4 = -1
let v_m2b = -1
let v_min2 = -1
let v_max2 = -1
meas tran v_m2 avg v(out) from=$&t4_w to=$&t4_e > /dev/null
meas tran v_m4 avg v(out) from=$&t5_w to=$&t5_e > /dev/null
meas tran v_m2b avg v(out) from=$&t6_w to=$&t6_e > /dev/null
meas tran v_min2 min v(out) from=$&t4 to=$&t5 > /dev/null
meas tran v_max2 max v(out) from=$&t5 to=$&t6 > /dev/null
if (v_m2 = -1) or (v_m4 = -1) or (v_m2b = -1) or (v_min2 = -1) or (v_max2 = -1)
  echo "Error: step bench, a level around the 2 to 4 mA edges was not measured"
  quit 1
end
let dev_m4 = abs(v(out) - v_m4) / v_m4
let dev_m2 = abs(v(out) - v_m2b) / v_m2b
let d_m4 = -1
let d_m2 = -1
meas tran d_m4 max dev_m4 from=$&t4 to=$&t5_e > /dev/null
meas tran d_m2 max dev_m2 from=$&t5 to=$&t6_e > /dev/null
if (d_m4 = -1) or (d_m2 = -1)
  echo "Error: step bench, the settling band of the 2 to 4 mA edges was not measured"
  quit 1
end
let t_out_m4 = t4
let t_out_m2 = t5
if d_m4 >= 0.01
  let t_out_m4 = -1
  meas tran t_out_m4 when dev_m4=0.01 cross=last from=$&t4 to=$&t5_e > /dev/null
end
if d_m2 >= 0.01
  let t_out_m2 = -1
  meas tran t_out_m2 when dev_m2=0.01 cross=last from=$&t5 to=$&t6_e > /dev/null
end
if (t_out_m4 = -1) or (t_out_m2 = -1)
  echo "Error: step bench, no crossing of the 1 % band found on the 2 to 4 mA edges"
  quit 1
end

* report
let load_ma = load_hi * 1000
let load_low_ma = load_lo * 1000
let undershoot_mv = (v_pre - v_min) * 1000
let overshoot_mv = (v_max - v_hi) * 1000
let settle_rise_ns = (t_out_hi - t1) * 1e9
let settle_fall_ns = (t_out_lo - t2) * 1e9
let undershoot_0to4_mv = undershoot_mv
let overshoot_4to05_mv = overshoot_mv
let undershoot_2to4_mv = (v_m2 - v_min2) * 1000
let overshoot_4to2_mv = (v_max2 - v_m4) * 1000
let settle_2to4_ns = (t_out_m4 - t4) * 1e9
let settle_4to2_ns = (t_out_m2 - t5) * 1e9
if undershoot_2to4_mv > undershoot_mv
  let undershoot_mv = undershoot_2to4_mv
end
if overshoot_4to2_mv > overshoot_mv
  let overshoot_mv = overshoot_4to2_mv
end
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_ns
  let settle_ns = settle_fall_ns
end
if settle_2to4_ns > settle_ns
  let settle_ns = settle_2to4_ns
end
if settle_4to2_ns > settle_ns
  let settle_ns = settle_4to2_ns
end
let vout_v = v_pre
echo "load_ma = $&load_ma"
echo "load_low_ma = $&load_low_ma"
echo "vout_v = $&vout_v"
echo "idle_pp_mv = $&idle_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

* A settling time counts only where the level it settles to is within 1 % of the regulated
* output before the step; otherwise OUT has not come back inside the window, and no settling
* figure is printed.
let back = (abs(v_hi - v_pre) lt 0.01 * v_pre) and (abs(v_lo - v_pre) lt 0.01 * v_pre)
let back = back and (abs(v_m4 - v_pre) lt 0.01 * v_pre) and (abs(v_m2b - v_pre) lt 0.01 * v_pre)
if back
  echo "settle_ns = $&settle_ns"
else
  echo "OUT is not back within 1 % of its regulated level $&v_pre V at the end of every 1 us window: $&v_hi V, $&v_lo V, $&v_m4 V and $&v_m2b V, so settle_ns is not given"
end
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "undershoot_0to4_mv = $&undershoot_0to4_mv"
echo "undershoot_2to4_mv = $&undershoot_2to4_mv"
echo "overshoot_4to05_mv = $&overshoot_4to05_mv"
echo "overshoot_4to2_mv = $&overshoot_4to2_mv"
echo "settle_2to4_ns = $&settle_2to4_ns"
echo "settle_4to2_ns = $&settle_4to2_ns"
if (t_ea_hi > 0) and (t_ea_lo > 0)
  let ea_settle_rise_ns = (t_ea_hi - t1) * 1e9
  let ea_settle_fall_ns = (t_ea_lo - t2) * 1e9
  echo "ea_settle_rise_ns = $&ea_settle_rise_ns"
  echo "ea_settle_fall_ns = $&ea_settle_fall_ns"
else
  echo "EA_OUT does not settle within 1 % of its travel inside a 1 us window"
end
echo "trip_pulses_rise = $&trips_rise"
echo "trip_pulses_fall = $&trips_fall"
echo "clamp_pulses_rise = $&clamps_rise"
echo "clamp_pulses_fall = $&clamps_fall"
.endc
.end
