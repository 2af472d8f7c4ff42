* kahvi-rail load step 0 -> 4 -> 0.5 mA, 10 ns edges
.include ../circuit/kahvi_rail.spice

* regulator at trim code {code}, 8 unless a run sets it
.param code=8
xdut vdd 0 vref ibias en t3 t2 t1 t0 out kahvi_rail
vt3 ts3 0 {vdd*floor(code/8)}
vt2 ts2 0 {vdd*floor(code/4 - 2*floor(code/8))}
vt1 ts1 0 {vdd*floor(code/2 - 2*floor(code/4))}
vt0 ts0 0 {vdd*(code - 2*floor(code/2))}
rt3 ts3 t3 1k
rt2 ts2 t2 1k
rt1 ts1 t1 1k
rt0 ts0 t0 1k

* supply, reference and bias through source impedances
vsup vdd 0 {vdd}
vr vrs 0 0.6
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k

* load: NMOS mirror 1:10 fed from a PWL reference with 10 ns edges
iref vdd lref pwl(0 0 2u 0 2.01u 400u 3u 400u 3.01u 50u 4u 50u)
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
save v(out) i(vload) v(xdut.trip) v(xdut.ovr) v(xdut.ea_out) v(vdd)
tran 50p 4u 0 0.2n

* check the comparator is idle before the step
meas tran trip_pre avg v(xdut.trip) from=1.8u to=1.99u

meas tran load_hi avg i(vload) from=2.5u to=2.99u
meas tran load_lo avg i(vload) from=3.5u to=3.99u
meas tran v_pre avg v(out) from=1.9u to=1.99u
meas tran v_hi avg v(out) from=2.9u to=2.99u
meas tran v_lo avg v(out) from=3.9u to=3.99u
meas tran v_min min v(out) from=2u to=3u
meas tran v_max max v(out) from=3u to=4u

let dev_hi = abs(v(out) - v_hi)
let dev_lo = abs(v(out) - v_lo)
meas tran t_out_hi when dev_hi=0.008 cross=last from=2u to=2.99u
meas tran t_out_lo when dev_lo=0.008 cross=last from=3u to=3.99u

meas tran ea_pre avg v(xdut.ea_out) from=1.9u to=1.99u
meas tran ea_hi avg v(xdut.ea_out) from=2.9u to=2.99u
meas tran ea_lo avg v(xdut.ea_out) from=3.9u to=3.99u
let dea_hi = abs(v(xdut.ea_out) - ea_hi) / abs(ea_hi - ea_pre)
let dea_lo = abs(v(xdut.ea_out) - ea_lo) / abs(ea_lo - ea_hi)
meas tran t_ea_hi when dea_hi=0.01 cross=last from=2u to=2.99u
meas tran t_ea_lo when dea_lo=0.01 cross=last from=3u to=3.99u

* count TRIP and clamp pulses in each edge's window
let vh = v(vdd)[0] / 2
let tr = v(xdut.trip) gt vh
let cl = v(xdut.ovr) gt vh
let n = length(tr)
let tt = time[1,n-1]
let tr_up = (tr[1,n-1] - tr[0,n-2]) gt 0.5
let cl_up = (cl[1,n-1] - cl[0,n-2]) gt 0.5
let w1 = (tt ge 2u) and (tt lt 3u)
let w2 = (tt ge 3u) and (tt lt 4u)
let nn = length(tt)
let trips_rise = mean(tr_up and w1) * nn
let trips_fall = mean(tr_up and w2) * nn
let clamps_rise = mean(cl_up and w1) * nn
let clamps_fall = mean(cl_up and w2) * nn

let load_ma = load_hi * 1000
let undershoot_mv = (v_pre - v_min) * 1000
let overshoot_mv = (v_max - v_hi) * 1000
let settle_ns = (t_out_hi - 2u) * 1e9
let settle_lo = (t_out_lo - 3u) * 1e9
if settle_lo > settle_ns
  let settle_ns = settle_lo
end
let ea_settle_rise_ns = (t_ea_hi - 2u) * 1e9
let ea_settle_fall_ns = (t_ea_lo - 3u) * 1e9
let vout_v = v_pre
echo "load_ma = $&load_ma"
let load_low_ma = load_lo * 1000
echo "load_low_ma = $&load_low_ma"
echo "vout_v = $&vout_v"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_ns = $&settle_ns"
echo "ea_settle_rise_ns = $&ea_settle_rise_ns"
echo "ea_settle_fall_ns = $&ea_settle_fall_ns"
echo "trip_pulses_rise = $&trips_rise"
echo "trip_pulses_fall = $&trips_fall"
echo "clamp_pulses_rise = $&clamps_rise"
echo "clamp_pulses_fall = $&clamps_fall"
echo "trip_idle_v = $&trip_pre"
.endc
.end
