* kahvi-rail overshoot comparator testbench

.include ../circuit/div.spice
.include ../circuit/cmpo.spice

.options method=gear reltol=1e-4

* supplies, the comparator on its own source so that its current can be read
vsup vdd 0 {vdd}
vcmpo vddo 0 {vdd}

* bias: 1 uA into a 2u/2u diode, pulled to VSS at 1550 ns as the bias block does with EN low
ibias vdd nb 1u
xmbias nb nb 0 0 sg13_lv_nmos w=2u l=2u
xnboff nb enb 0 0 sg13_lv_nmos w=0.5u l=0.13u
venb enbs 0 pwl(0 0 1550n 0 1551n {vdd})
renb enbs enb 1k

* pass-current copy: 0.1 uA at no load, 20 uA (4 mA) from 110 ns
ipass vddo ipass pwl(0 0.1u 100n 0.1u 110n 20u)

* reference: 0.6 V behind the soft-start resistance and capacitance
vref ref 0 0.6
rss ref inp 200k
css inp 0 10p

* READY from the soft-start detector, low from 1440 ns to 1500 ns
vready readys 0 pwl(0 {vdd} 1440n {vdd} 1441n 0 1500n 0 1501n {vdd})
rready readys ready 1k

* output: 27.5 mV/ns rise from 0.8 V at 300 ns (FO 20 mV/ns) and back at 330 ns,
* slow ramps for the thresholds, then a step that is held while READY is low, high and NB is off
vout src 0 pwl(0 0.8 300n 0.8 310n 1.075 330n 1.075 340n 0.8 380n 0.8
+ 900n 0.84 1420n 0.8 1445n 0.8 1450n 0.9)
rout src out 10

* divider at trim code 8
xdiv out 0 fc fb fo t3 t2 t1 t0 div
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* comparator; OVR drives the clamp's switch gates and wire (estimate)
xcmpo vddo 0 fo inp nb ipass ready ovr cmpo
covr ovr 0 200f

.control
save v(out) v(fo) v(inp) v(ovr) v(vddo) i(vcmpo)
tran 5p 1600n 0 50p

let fail = 0
let vsupply = -1
meas tran vsupply find v(vddo) at=1n > /dev/null
if vsupply < 0
  echo "error: supply not read"
  quit 1
end
let half = vsupply/2
let low = vsupply/10

* check OVR stays low in regulation at no load, and read the current there
echo "cmpo: no load"
let v_rest0 = 1
meas tran v_rest0 max v(ovr) from=20n to=99n > /dev/null
if v_rest0 > low
  echo "error: OVR not low at no load"
  let fail = 1
end
let i_noload = 1
meas tran i_noload avg i(vcmpo) from=60n to=99n > /dev/null
if i_noload > 0
  echo "error: no-load current not read"
  let fail = 1
end
let cmpo_iq_noload_ua = -i_noload*1e6

* check OVR stays low at 4 mA bias, and read the current there
echo "cmpo: 4 mA bias"
let v_rest = 1
meas tran v_rest max v(ovr) from=200n to=299n > /dev/null
if v_rest > low
  echo "error: OVR not low at 4 mA bias"
  let fail = 1
end
let i_4ma = 1
meas tran i_4ma avg i(vcmpo) from=250n to=299n > /dev/null
if i_4ma > 0
  echo "error: 4 mA current not read"
  let fail = 1
end
let cmpo_iq_4ma_ua = -i_4ma*1e6

* measure the delay from FO crossing VREFS to OVR at half supply
echo "cmpo: 20 mV/ns ramp at FO"
let t_cross = -1
let t_ovr = -1
meas tran t_cross when v(fo)=v(inp) rise=1 td=300n > /dev/null
meas tran t_ovr when v(ovr)=$&half rise=1 td=300n > /dev/null
if t_cross < 0
  echo "error: FO did not cross VREFS"
  let fail = 1
end
if t_ovr < 0
  echo "error: OVR did not rise on the ramp"
  let fail = 1
end
let v_trip = -1
meas tran v_trip find v(out) at=$&t_ovr > /dev/null
if v_trip < 0
  echo "error: OUT not read at OVR"
  let fail = 1
end
let cmpo_delay_ns = (t_ovr - t_cross)*1e9
let cmpo_trip_mv = (v_trip - 0.8)*1e3

* check OVR holds, then releases once OUT is back
let v_held = 0
let v_released = 1
meas tran v_held min v(ovr) from=315n to=330n > /dev/null
meas tran v_released max v(ovr) from=360n to=380n > /dev/null
if v_held < half
  echo "error: OVR did not hold high"
  let fail = 1
end
if v_released > low
  echo "error: OVR did not release"
  let fail = 1
end

* measure the thresholds on the slow ramps
echo "cmpo: slow ramps"
let t_up = -1
let t_dn = -1
meas tran t_up when v(ovr)=$&half rise=1 td=380n > /dev/null
meas tran t_dn when v(ovr)=$&half fall=1 td=380n > /dev/null
if t_up < 0
  echo "error: no rise on the slow ramp"
  let fail = 1
end
if t_dn < t_up
  echo "error: no release on the slow ramp"
  let fail = 1
end
let fo_up = -1
let fo_dn = -1
let inp_up = -1
let inp_dn = -1
meas tran fo_up find v(fo) at=$&t_up > /dev/null
meas tran fo_dn find v(fo) at=$&t_dn > /dev/null
meas tran inp_up find v(inp) at=$&t_up > /dev/null
meas tran inp_dn find v(inp) at=$&t_dn > /dev/null
if fo_up < 0 or fo_dn < 0 or inp_up < 0 or inp_dn < 0
  echo "error: slow-ramp thresholds not read"
  let fail = 1
end
let cmpo_hyst_mv = ((fo_up - inp_up) - (fo_dn - inp_dn))*1e3
let cmpo_vos_mv = (fo_up - inp_up)*1e3

* check READY low holds OVR low with FO above VREFS, then READY high lets it rise
echo "cmpo: READY and NB"
let v_ready_lo = 1
let v_ready_hi = 0
meas tran v_ready_lo max v(ovr) from=1455n to=1500n > /dev/null
meas tran v_ready_hi min v(ovr) from=1510n to=1550n > /dev/null
if v_ready_lo > low
  echo "error: OVR not held low by READY"
  let fail = 1
end
if v_ready_hi < half
  echo "error: OVR not high after READY"
  let fail = 1
end
let cmpo_ready_hold = 0
if v_ready_lo < low
  let cmpo_ready_hold = 1
end

* check OVR drops once NB is pulled to VSS with FO still high
let v_off = 1
meas tran v_off max v(ovr) from=1570n to=1600n > /dev/null
if v_off > low
  echo "error: OVR not low with NB at VSS"
  let fail = 1
end

if fail > 0
  quit 1
end
print cmpo_delay_ns
print cmpo_trip_mv
print cmpo_iq_noload_ua
print cmpo_iq_4ma_ua
print cmpo_hyst_mv
print cmpo_vos_mv
print cmpo_ready_hold
.endc
.end
