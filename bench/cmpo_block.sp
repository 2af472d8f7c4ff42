* kahvi-rail overshoot comparator delay on its own
.include ../circuit/cmpo.spice

.options method=gear reltol=1e-4

* supply ramped up from zero so that the comparator starts from power-up
vsup vdd 0 pwl(0 0 20n {vdd})

* bias: 1 uA into a 2u/2u diode as from the bias block, 20 uA of pass-current copy (4 mA)
ibias vdd nb 1u
xmbias nb nb 0 0 sg13_lv_nmos w=2u l=2u
ipass vdd ipass 20u

* INN at the reference, INP ramping through it at 20 mV/ns from 200 ns
vinn inn 0 0.6
vinp inp 0 pwl(0 0.55 200n 0.55 207n 0.69)
vready ready 0 {vdd}

* comparator with the clamp's switch gates and wire on OVR (estimate)
xcmpo vdd 0 inp inn nb ipass ready ovr cmpo
covr ovr 0 200f

.control
save v(inp) v(ovr) v(vdd)
tran 5p 260n 0 50p

let vsupply = -1
meas tran vsupply find v(vdd) at=150n > /dev/null
if vsupply < 0
  echo "error: supply not read"
  quit 1
end
let half = vsupply/2

* check OVR is low before the ramp
let v_rest = 1
meas tran v_rest max v(ovr) from=150n to=199n > /dev/null
if v_rest > vsupply/10
  echo "error: OVR not low before the ramp"
  quit 1
end

* measure from INP crossing INN to OVR at half supply
let t_cross = -1
let t_ovr = -1
meas tran t_cross when v(inp)=0.6 rise=1 td=150n > /dev/null
meas tran t_ovr when v(ovr)=$&half rise=1 td=150n > /dev/null
if t_cross < 0 or t_ovr < 0
  echo "error: OVR did not rise on the ramp"
  quit 1
end
let ovr_delay_ns = (t_ovr - t_cross)*1e9
print ovr_delay_ns
.endc
.end
