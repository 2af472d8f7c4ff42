* kahvi-rail comparator testbench

.include ../circuit/div.spice
.include ../circuit/cmp.spice

.options method=gear reltol=1e-4

* supplies: the comparator has its own source so that its current can be read
vsup vdd 0 {vdd}
vcmp vddc 0 {vdd}

* bias: 1 uA into a 2u/2u diode; enb pulls NB to VSS at 1250 ns as the bias block does
ibias vdd nb 1u
xmbias nb nb 0 0 sg13_lv_nmos w=2u l=2u
xnboff nb enb 0 0 sg13_lv_nmos w=0.5u l=0.13u
venb enbs 0 pwl(0 0 1250n 0 1251n {vdd})
renb enbs enb 1k

* reference: 0.6 V through the soft-start resistance and capacitance
vref ref 0 0.6
rss ref inp 200k
css inp 0 10p

* output: 30 mV/ns ramp from 0.8 V at 50 ns, back at 80 ns, slow ramps for the
* hysteresis, then a drop that holds TRIP high while NB goes to VSS
vout src 0 pwl(0 0.8 50n 0.8 60n 0.5 80n 0.5 90n 0.8 110n 0.8 112n 0.785
+ 130n 0.785 650n 0.72 1170n 0.785 1200n 0.785 1205n 0.65)
rout src out 10

* divider at trim code 8
xdiv out 0 fc fb fo t3 t2 t1 t0 div
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* comparator; TRIP drives two sink gates of about 50 fF and a 20 fF wire (estimates)
xcmp vddc 0 inp fc nb trip cmp
ctrip trip 0 120f

* second comparator as the overshoot detector: INP = FO of its own divider, INN = VREFS;
* its output rises 27.5 mV/ns from 0.8 V at 50 ns, so FO rises 20 mV/ns, and returns at 80 ns
vout2 src2 0 pwl(0 0.8 50n 0.8 60n 1.075 80n 1.075 90n 0.8)
rout2 src2 out2 10
xdiv2 out2 0 fc2 fb2 fo2 t3 t2 t1 t0 div
vcmpo vddo 0 {vdd}
xcmpo vddo 0 fo2 inp nb ovr cmp
covr ovr 0 120f

.control
save v(out) v(fc) v(inp) v(trip) v(vddc) i(vcmp) v(fo2) v(ovr)
tran 5p 1300n 0 50p

* read the supply and the logic levels
let fail = 0
let vsupply = -1
meas tran vsupply find v(vddc) at=1n > /dev/null
if vsupply < 0
  echo error: supply not read
  let fail = 1
end
let half = vsupply/2
let low = vsupply/10

* check TRIP is low before the ramp
let v_rest = 1
meas tran v_rest find v(trip) at=49n > /dev/null
if v_rest > low
  echo error: TRIP not low before the ramp
  let fail = 1
end

* measure the idle supply current before the ramp
let i_rest = 1
meas tran i_rest avg i(vcmp) from=30n to=49n > /dev/null
if i_rest > 0
  echo error: idle current not read
  let fail = 1
end
let cmp_iq_ua = -i_rest*1e6

* measure the delay from FC crossing VREFS to TRIP at half supply
let t_cross = -1
let t_trip = -1
meas tran t_cross when v(fc)=v(inp) fall=1 td=50n > /dev/null
meas tran t_trip when v(trip)=$&half rise=1 td=50n > /dev/null
if t_cross < 0
  echo error: FC did not cross VREFS
  let fail = 1
end
if t_trip < 0
  echo error: TRIP did not rise on the ramp
  let fail = 1
end
let v_trip = -1
meas tran v_trip find v(out) at=$&t_trip > /dev/null
if v_trip < 0
  echo error: OUT not read at the trip
  let fail = 1
end
let cmp_delay_ns = (t_trip - t_cross)*1e9

* measure the delay from FO crossing VREFS upwards to OVR at half supply
let t_cross2 = -1
let t_trip2 = -1
let v_rest2 = 1
meas tran v_rest2 find v(ovr) at=49n > /dev/null
if v_rest2 > low
  echo error: OVR not low before the rising ramp
  let fail = 1
end
meas tran t_cross2 when v(fo2)=v(inp) rise=1 td=50n > /dev/null
meas tran t_trip2 when v(ovr)=$&half rise=1 td=50n > /dev/null
if t_cross2 < 0
  echo error: FO did not cross VREFS
  let fail = 1
end
if t_trip2 < 0
  echo error: OVR did not rise on the rising ramp
  let fail = 1
end
let cmp_delay_rise_ns = (t_trip2 - t_cross2)*1e9
let v_ovr_held = 0
let v_ovr_rel = 1
meas tran v_ovr_held find v(ovr) at=79n > /dev/null
meas tran v_ovr_rel find v(ovr) at=109n > /dev/null
if v_ovr_held < half
  echo error: OVR did not hold high
  let fail = 1
end
if v_ovr_rel > low
  echo error: OVR did not release
  let fail = 1
end
let cmp_trip_mv = (0.8 - v_trip)*1e3

* check TRIP holds high, then releases after the recovery
let v_held = 0
let v_released = 1
meas tran v_held find v(trip) at=79n > /dev/null
meas tran v_released find v(trip) at=109n > /dev/null
if v_held < half
  echo error: TRIP did not hold high
  let fail = 1
end
if v_released > low
  echo error: TRIP did not release
  let fail = 1
end

* measure the thresholds on the slow ramps
let t_dn = -1
let t_up = -1
meas tran t_dn when v(trip)=$&half rise=1 td=120n > /dev/null
meas tran t_up when v(trip)=$&half fall=1 td=120n > /dev/null
if t_dn < 0
  echo error: no trip on the slow ramp
  let fail = 1
end
if t_up < t_dn
  echo error: no release on the slow ramp
  let fail = 1
end
let fc_dn = -1
let fc_up = -1
let inp_dn = -1
let inp_up = -1
meas tran fc_dn find v(fc) at=$&t_dn > /dev/null
meas tran fc_up find v(fc) at=$&t_up > /dev/null
meas tran inp_dn find v(inp) at=$&t_dn > /dev/null
meas tran inp_up find v(inp) at=$&t_up > /dev/null
if fc_dn < 0 or fc_up < 0 or inp_dn < 0 or inp_up < 0
  echo error: slow-ramp thresholds not read
  let fail = 1
end
let cmp_hyst_mv = ((fc_up - inp_up) - (fc_dn - inp_dn))*1e3
let cmp_vos_mv = ((fc_up - inp_up) + (fc_dn - inp_dn))*0.5e3

* check TRIP drops once NB is pulled to VSS with FC still low
let v_on = 0
let v_off = 1
meas tran v_on find v(trip) at=1245n > /dev/null
meas tran v_off find v(trip) at=1295n > /dev/null
if v_on < half
  echo error: TRIP not high before NB goes to VSS
  let fail = 1
end
if v_off > low
  echo error: TRIP not low with NB at VSS
  let fail = 1
end

if fail > 0
  quit 1
end
print cmp_delay_ns
print cmp_delay_rise_ns
print cmp_trip_mv
print cmp_iq_ua
print cmp_hyst_mv
print cmp_vos_mv
.endc
.end
