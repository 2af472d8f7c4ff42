* kahvi-rail no-load pulse: 20 uA for 50 ns, from a supply ramp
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

* load: NMOS mirror 1:10 from a 2 uA reference pulse at 40 us, 10 ns edges, 50 ns wide
iref vdd lref pwl(0 0 40u 0 40.01u 2u 40.05u 2u 40.06u 0)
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
tran 1n 50u 0 2n
let tend = time[length(time) - 1]
if tend < 50u * 0.999
  echo "Error: pulse bench, the transient stopped at $&tend s"
  quit 1
end

* check the idle state before the pulse: OUT steady within 5 mV, TRIP and OVR low for 1 us
let vh = v(vdd)[length(time) - 1] / 2
let idle_hi = -1
let idle_lo = -1
let trip_pre = -1
let ovr_pre = -1
let v_pre = -1
meas tran idle_hi max v(out) from=39u to=39.99u > /dev/null
meas tran idle_lo min v(out) from=39u to=39.99u > /dev/null
meas tran trip_pre max v(xdut.xcore.trip) from=39u to=39.99u > /dev/null
meas tran ovr_pre max v(xdut.xcore.ovr) from=39u to=39.99u > /dev/null
meas tran v_pre avg v(out) from=39.9u to=39.99u > /dev/null
if (idle_hi = -1) or (idle_lo = -1) or (trip_pre = -1) or (ovr_pre = -1) or (v_pre = -1)
  echo "Error: pulse bench, the idle window before the pulse was not measured"
  quit 1
end
let idle_mv = (idle_hi - idle_lo) * 1000
if (idle_mv > 5) or (abs(idle_hi - 0.8) > 0.04)
  echo "Error: pulse bench, OUT is not idle before the pulse: $&idle_lo to $&idle_hi V over the last 1 us"
  quit 1
end
if (trip_pre > vh) or (ovr_pre > vh)
  echo "Error: pulse bench, TRIP or OVR fired in the last 1 us before the pulse"
  quit 1
end

* dip, load reached, and the last exit from the 1 % band after the pulse
let v_min = -1
let load_pk = -1
let dev_max = -1
meas tran v_min min v(out) from=40u to=50u > /dev/null
meas tran load_pk max i(vload) from=40u to=40.1u > /dev/null
let dev = abs(v(out) - v_pre) / v_pre
meas tran dev_max max dev from=40u to=50u > /dev/null
if (v_min = -1) or (load_pk = -1) or (dev_max = -1)
  echo "Error: pulse bench, the dip was not measured"
  quit 1
end
let t_back = 40u
if dev_max >= 0.01
  let t_back = -1
  meas tran t_back when dev=0.01 cross=last from=40u to=50u > /dev/null
  if t_back = -1
    echo "Error: pulse bench, no crossing of the 1 % band found"
    quit 1
  end
end
let dev_end = -1
meas tran dev_end max dev from=49u to=50u > /dev/null
if (dev_end = -1) or (dev_end >= 0.01)
  echo "Error: pulse bench, OUT is not back within 1 % by 50 us"
  quit 1
end

* count TRIP and OVR pulses after the load pulse
let tr = v(xdut.xcore.trip) gt vh
let ov = v(xdut.xcore.ovr) gt vh
let n = length(tr)
let tt = time[1,n-1]
let tr_up = (tr[1,n-1] - tr[0,n-2]) gt 0.5
let ov_up = (ov[1,n-1] - ov[0,n-2]) gt 0.5
let w = tt ge 40u
let nn = length(tt)
let trip_pulses = mean(tr_up and w) * nn
let ovr_pulses = mean(ov_up and w) * nn

let load_ua = load_pk * 1e6
let dip_mv = (v_pre - v_min) * 1000
let back_ns = (t_back - 40u) * 1e9
echo "load_ua = $&load_ua"
echo "dip_mv = $&dip_mv"
echo "back_ns = $&back_ns"
echo "trip_pulses = $&trip_pulses"
echo "ovr_pulses = $&ovr_pulses"
.endc
.end
