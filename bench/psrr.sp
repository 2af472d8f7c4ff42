* kahvi-rail supply rejection at 4 mA
.include ../circuit/kahvi_rail.spice

* regulator, code 8
xdut vdd 0 vref ibias en t3 t0 t0 t0 out kahvi_rail

* supply with the AC stimulus; the transient ramps it up in 10 us, the reference following it
* to 0.6 V as an on-chip one would. Bias and pins through source impedances.
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
vr vrs 0 dc 0.6 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* current injected into OUT, for the closed-loop output impedance
iz 0 out dc 0 ac 0

* pass-device probe: a copy of the pass block held at the operating point, for gm and gds
xprobe pvdd pgate pout ptail pea piso picl pass
vpd pvdd 0 dc {vdd} ac 0
vpg pgate 0 dc 0.8 ac 0
vpo pout 0 dc 0.8 ac 0
vpt ptail 0 0
vpe pea 0 0
vpi piso 0 0
vpc picl 0 0

* load: NMOS mirror 1:10 from a 400 uA reference, 4 mA; the transient ramps it up over 2 us
* at 40 us
iref vdd lref dc 400u pwl(0 0 40u 0 42u 400u)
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

* operating-point hints, set from the state reached after the ramp
.param gate_set=0.8 ea_set=0.4 x_set=0.1
.nodeset v(out)=0.8 v(xdut.xcore.vrefs)=0.6 v(xdut.xcore.ready)={vdd} v(xdut.xcore.readyb)=0
+ v(xdut.xcore.trip)=0 v(xdut.xcore.ovr)=0 v(xdut.xcore.gate)={gate_set}
+ v(xdut.xcore.ea_out)={ea_set} v(xdut.xcore.x)={x_set}

.options method=gear reltol=1e-4
.control
set num_threads=1
set failed = 0

* start from a supply ramp and read the settled state at 4 mA
save v(out) v(vdd) v(xdut.xcore.gate) v(xdut.xcore.ea_out) v(xdut.xcore.x) v(xdut.xcore.trip) v(xdut.xcore.ovr) i(vload) i(vpo)
tran 1n 50u 0 10n
let tend = time[length(time) - 1]
if tend < 50u * 0.999
  echo "Error: psrr bench, the transient stopped at $&tend s"
  quit 1
end
let t_out = -1
let t_gate = -1
let t_pp = -1
let t_trip = -1
let t_ovr = -1
let t_load = -1
let t_ea = -1
let t_x = -1
meas tran t_ea avg v(xdut.xcore.ea_out) from=49u to=50u > /dev/null
meas tran t_x avg v(xdut.xcore.x) from=49u to=50u > /dev/null
meas tran t_out avg v(out) from=49u to=50u > /dev/null
meas tran t_gate avg v(xdut.xcore.gate) from=49u to=50u > /dev/null
meas tran t_pp pp v(out) from=49u to=50u > /dev/null
meas tran t_trip max v(xdut.xcore.trip) from=49u to=50u > /dev/null
meas tran t_ovr max v(xdut.xcore.ovr) from=49u to=50u > /dev/null
meas tran t_load avg i(vload) from=49u to=50u > /dev/null
if (t_out = -1) or (t_gate = -1) or (t_pp = -1) or (t_trip = -1) or (t_ovr = -1) or (t_load = -1) or (t_ea = -1) or (t_x = -1)
  echo "Error: psrr bench, the settled state after the ramp was not measured"
  quit 1
end
let vh = v(vdd)[length(time) - 1] / 2
if (t_pp > 5m) or (t_trip > vh) or (t_ovr > vh) or (abs(t_load - 4m) > 0.4m)
  echo "Error: psrr bench, the regulator is not idle at 4 mA after the ramp (OUT $&t_out V, $&t_pp V peak to peak, load $&t_load A)"
  quit 1
end

* check that the operating point, seeded with that state, is that state
set gate_s = "$&t_gate"
set ea_s = "$&t_ea"
set x_s = "$&t_x"
alterparam gate_set = $gate_s
alterparam ea_set = $ea_s
alterparam x_set = $x_s
reset
op
let vout = v(out)
let vgate = v(xdut.xcore.gate)
set vout_s = "$&vout"
set vgate_s = "$&vgate"
let vdd_op = v(vdd)
set vdd_s = "$&vdd_op"
if (abs(vout - t_out) > 5m) or (abs(vgate - t_gate) > 5m)
  echo "Error: psrr bench, the operating point (OUT $&vout V, GATE $&vgate V) differs from the state reached from the ramp (OUT $&t_out V, GATE $&t_gate V)"
  quit 1
end
if (v(xdut.xcore.trip) > v(vdd) / 2) or (v(xdut.xcore.ovr) > v(vdd) / 2)
  echo "Error: psrr bench, the comparator or the clamp is tripped at the operating point"
  quit 1
end

* ripple transfer and GATE tracking at 1 MHz
ac lin 1 1meg 1meg
let psrr = -db(v(out) / v(vdd))
let k = v(xdut.xcore.gate) / v(vdd)
let track = mag(k)
let track_deg = cph(k) * 180 / pi
set psrr_s = "$&psrr"
set track_s = "$&track"
set track_deg_s = "$&track_deg"

* closed-loop output impedance at 1 MHz
alter vsup acmag = 0
alter iz acmag = 1
ac lin 1 1meg 1meg
let zout = mag(v(out))
set zout_s = "$&zout"

* gm and gds of the pass device at the operating point, from the probe
alter iz acmag = 0
alter vpg dc = $vgate_s
alter vpo dc = $vout_s
alter vpd dc = $vdd_s
alter vpg acmag = 1
ac lin 1 1meg 1meg
let gm_ms = mag(i(vpo)) * 1000
set gm_s = "$&gm_ms"
alter vpg acmag = 0
alter vpo acmag = 1
ac lin 1 1meg 1meg
let gds_ms = mag(i(vpo)) * 1000
set gds_s = "$&gds_ms"

echo "psrr_1mhz_db = $psrr_s"
echo "gate_track_1mhz = $track_s"
echo "gate_track_deg_1mhz = $track_deg_s"
echo "zout_1mhz_ohm = $zout_s"
echo "pass_gm_ms = $gm_s"
echo "pass_gds_ms = $gds_s"
.endc
.end
