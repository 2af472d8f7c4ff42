* kahvi-rail trip comparator testbench

.include ../circuit/div.spice
.include ../circuit/cmp.spice

.options method=gear reltol=1e-4

* supplies, the comparator on its own source so that its current can be read
vsup vdd 0 {vdd}
vcmp vddc 0 {vdd}

* bias: 1 uA into a 2u/2u diode, pulled to VSS at 1300 ns as the bias block does with EN low
ibias vdd nb 1u
xmbias nb nb 0 0 sg13_lv_nmos w=2u l=2u
xnboff nb enb 0 0 sg13_lv_nmos w=0.5u l=0.13u
venb enbs 0 pwl(0 0 1300n 0 1301n {vdd})
renb enbs enb 1k

* reference: 0.6 V behind the soft-start resistance and capacitance
vref ref 0 0.6
rss ref inp 200k
css inp 0 10p

* READY from the soft-start detector, low from 1190 ns to 1250 ns
vready readys 0 pwl(0 {vdd} 1190n {vdd} 1191n 0 1250n 0 1251n {vdd})
rready readys ready 1k

* output: 30 mV/ns fall from 0.8 V at 50 ns and back at 80 ns, slow ramps for
* the thresholds, then a drop that is held while READY is low, high and NB is off
vout src 0 pwl(0 0.8 50n 0.8 60n 0.5 80n 0.5 90n 0.8 110n 0.8 112n 0.785
+ 130n 0.785 650n 0.72 1170n 0.785 1200n 0.785 1205n 0.65)
rout src out 10

* divider at trim code 8
xdiv out 0 fc fb fo t3 t2 t1 t0 div
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* comparator; TRIP drives the sink's switch gates and wire (estimate)
xcmp vddc 0 inp fc nb ready trip cmp
ctrip trip 0 200f

.control
save v(out) v(fc) v(inp) v(trip) v(vddc) i(vcmp)
tran 5p 1350n 0 50p

let fail = 0
let vsupply = -1
meas tran vsupply find v(vddc) at=1n > /dev/null
if vsupply < 0
  echo "error: supply not read"
  quit 1
end
let half = vsupply/2
let low = vsupply/10

* check TRIP is low at rest
echo "cmp: rest state"
let v_rest = 1
meas tran v_rest max v(trip) from=20n to=49n > /dev/null
if v_rest > low
  echo "error: TRIP not low at rest"
  let fail = 1
end

* measure the idle supply current
let i_rest = 1
meas tran i_rest avg i(vcmp) from=30n to=49n > /dev/null
if i_rest > 0
  echo "error: idle current not read"
  let fail = 1
end
let cmp_iq_ua = -i_rest*1e6

* measure the delay from FC crossing VREFS to TRIP at half supply
echo "cmp: 24 mV/ns ramp at FC"
let t_cross = -1
let t_trip = -1
meas tran t_cross when v(fc)=v(inp) fall=1 td=50n > /dev/null
meas tran t_trip when v(trip)=$&half rise=1 td=50n > /dev/null
if t_cross < 0
  echo "error: FC did not cross VREFS"
  let fail = 1
end
if t_trip < 0
  echo "error: TRIP did not rise on the ramp"
  let fail = 1
end
let v_trip = -1
meas tran v_trip find v(out) at=$&t_trip > /dev/null
if v_trip < 0
  echo "error: OUT not read at the trip"
  let fail = 1
end
let cmp_delay_ns = (t_trip - t_cross)*1e9
let cmp_trip_mv = (0.8 - v_trip)*1e3

* check TRIP holds, then releases once OUT is back
let v_held = 0
let v_released = 1
meas tran v_held min v(trip) from=65n to=80n > /dev/null
meas tran v_released max v(trip) from=100n to=125n > /dev/null
if v_held < half
  echo "error: TRIP did not hold high"
  let fail = 1
end
if v_released > low
  echo "error: TRIP did not release"
  let fail = 1
end

* measure the thresholds on the slow ramps
echo "cmp: slow ramps"
let t_dn = -1
let t_up = -1
meas tran t_dn when v(trip)=$&half rise=1 td=120n > /dev/null
meas tran t_up when v(trip)=$&half fall=1 td=120n > /dev/null
if t_dn < 0
  echo "error: no trip on the slow ramp"
  let fail = 1
end
if t_up < t_dn
  echo "error: no release on the slow ramp"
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
  echo "error: slow-ramp thresholds not read"
  let fail = 1
end
let cmp_hyst_mv = ((fc_up - inp_up) - (fc_dn - inp_dn))*1e3
let cmp_vos_mv = (fc_dn - inp_dn)*1e3

* check READY low holds TRIP low with FC below VREFS, then READY high lets it trip
echo "cmp: READY and NB"
let v_ready_lo = 1
let v_ready_hi = 0
meas tran v_ready_lo max v(trip) from=1205n to=1250n > /dev/null
meas tran v_ready_hi min v(trip) from=1260n to=1300n > /dev/null
if v_ready_lo > low
  echo "error: TRIP not held low by READY"
  let fail = 1
end
if v_ready_hi < half
  echo "error: TRIP not high after READY"
  let fail = 1
end
let cmp_ready_hold = 0
if v_ready_lo < low
  let cmp_ready_hold = 1
end

* check TRIP drops once NB is pulled to VSS with FC still low
let v_off = 1
meas tran v_off max v(trip) from=1320n to=1350n > /dev/null
if v_off > low
  echo "error: TRIP not low with NB at VSS"
  let fail = 1
end

if fail > 0
  quit 1
end
print cmp_delay_ns
print cmp_trip_mv
print cmp_iq_ua
print cmp_hyst_mv
print cmp_vos_mv
print cmp_ready_hold
.endc
.end
