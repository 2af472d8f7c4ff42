* kahvi-rail soft start and ready detector from a 10 us supply ramp, then a re-enable
.include ../circuit/bias.spice
.include ../circuit/softstart.spice

* bias block, 1 uA into IBIAS through a high source impedance
xbias vdd 0 en nb pb enb bias
ib 0 nb 1u
rib nb 0 100meg

* soft start with an ammeter in its supply, READY loaded by the gating devices and wire
xss vdds 0 vref en enb nb vrefs ready readyb xea eaout softstart
vidd vdd vdds 0
cready ready 0 100f
creadyb readyb 0 20f

* the ea's X and EA_OUT as held nodes: a mirror-like pull-up on X, a load-like pull-down on EA_OUT
rxea vdds xea 10meg
cxea xea 0 10p
reaout eaout 0 10meg
ceaout eaout 0 10p

* supply ramped up in 10 us, the reference following it to 0.6 V as an on-chip one would
vsup vdd 0 pwl(0 0 10u {vdd})
vr vrs 0 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p

* EN follows the supply through 1 kOhm, then is low from 40 to 41 us, 10 ns edges
ven ens 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 41u 0 41.01u {vdd})
ren ens en 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(en) v(vref) v(vrs) v(vrefs) v(ready) v(readyb) i(vidd)
tran 1n 60u 0 5n
let tend = time[length(time) - 1]
if tend < 60u * 0.999
  echo "Error: softstart bench, the transient stopped at $&tend s"
  quit 1
end
let vsupply = v(vdd)[length(time) - 1]
let vhalf = vsupply / 2

* glitch: READY above VDD/2 while VREFS is still below 90 % of VREF
* The 1 mV margin ignores the solver's residue at time zero, where every node is near 0 V.
let ratio = v(vrefs) / (v(vref) + 1e-12)
let early = (v(ready) - v(vdd) / 2) * (ratio lt 0.9)
let emax = -1
meas tran emax max early from=0 to=60u > /dev/null
if emax = -1
  echo "Error: softstart bench, READY glitch check failed"
  quit 1
end
let ready_glitch = 0
if emax > 1m
  let ready_glitch = 1
end

* EN edges: the ramp, the fall at 40 us and the re-enable
let ten1 = -1
let ten2 = -1
let tenf = -1
meas tran ten1 when v(en)=vhalf rise=1 > /dev/null
meas tran tenf when v(en)=vhalf fall=1 > /dev/null
meas tran ten2 when v(en)=vhalf rise=2 > /dev/null
if (ten1 = -1) or (ten2 = -1) or (tenf = -1)
  echo "Error: softstart bench, EN edges not found"
  quit 1
end

* READY edges, each taken after VREFS passes 90 % of VREF so that a glitch cannot stand in
let t90a = -1
let t90b = -1
meas tran t90a when ratio=0.9 rise=1 from=1u to=tenf > /dev/null
meas tran t90b when ratio=0.9 rise=1 from=ten2 > /dev/null
if (t90a = -1) or (t90b = -1)
  echo "Error: softstart bench, VREFS never reaches 90 % of VREF"
  quit 1
end
let trdy1 = -1
let trdy2 = -1
let trdyf = -1
meas tran trdy1 when v(ready)=vhalf rise=1 from=t90a to=tenf > /dev/null
meas tran trdyf when v(ready)=vhalf fall=1 from=tenf > /dev/null
meas tran trdy2 when v(ready)=vhalf rise=1 from=t90b > /dev/null
if trdy1 = -1
  echo "Error: softstart bench, READY does not rise after the supply ramp (glitch flag $&ready_glitch)"
  quit 1
end
if trdyf = -1
  echo "Error: softstart bench, READY does not fall when EN falls"
  quit 1
end
if trdy2 = -1
  echo "Error: softstart bench, READY does not rise after the re-enable (glitch flag $&ready_glitch)"
  quit 1
end

* READY must stay high from its edge to the EN fall
let thold = trdy1 + 50n
let rdyhold = -1
meas tran rdyhold min v(ready) from=thold to=tenf > /dev/null
if (rdyhold = -1) or (rdyhold < vhalf)
  echo "Error: softstart bench, READY drops again after rising"
  quit 1
end

* VREFS against VREF when READY rises, and VREFS left at the end of the low pulse
let pct1 = -1
let pct2 = -1
let vrst = -1
meas tran pct1 find ratio at=trdy1 > /dev/null
meas tran pct2 find ratio at=trdy2 > /dev/null
meas tran vrst find v(vrefs) at=ten2 > /dev/null
if (pct1 = -1) or (pct2 = -1) or (vrst = -1)
  echo "Error: softstart bench, VREFS not found at the READY and EN edges"
  quit 1
end

* steady state before the EN pulse: VREFS against the 0.6 V source, detector supply current
let verr = v(vrefs) - v(vrs)
let vrefs_err = -1
let iq = -1
meas tran vrefs_err avg verr from=35u to=40u > /dev/null
meas tran iq avg i(vidd) from=35u to=40u > /dev/null
if (vrefs_err = -1) or (iq = -1)
  echo "Error: softstart bench, steady state not measured"
  quit 1
end

let ready_delay_us = (trdy1 - ten1) * 1e6
let reenable_ready_delay_us = (trdy2 - ten2) * 1e6
let vrefs_at_ready_pct = pct1 * 100
let reenable_vrefs_at_ready_pct = pct2 * 100
let reset_ns = (trdyf - tenf) * 1e9
let vrefs_reset_mv = vrst * 1000
let iq_ua = iq * 1e6
let vrefs_error_mv = vrefs_err * 1000
echo "ready_delay_us = $&ready_delay_us"
echo "reenable_ready_delay_us = $&reenable_ready_delay_us"
echo "vrefs_at_ready_pct = $&vrefs_at_ready_pct"
echo "reenable_vrefs_at_ready_pct = $&reenable_vrefs_at_ready_pct"
echo "ready_glitch = $&ready_glitch"
echo "reset_ns = $&reset_ns"
echo "vrefs_reset_mv = $&vrefs_reset_mv"
echo "iq_ua = $&iq_ua"
echo "vrefs_error_mv = $&vrefs_error_mv"
.endc
.end
