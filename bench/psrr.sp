* kahvi-rail supply rejection at 4 mA
.include ../circuit/kahvi_rail.spice

* regulator, code 8
xdut vdd 0 vref ibias en t3 t0 t0 t0 out kahvi_rail

* supply ramped up in 10 us, the reference following it to 0.6 V as an on-chip one would.
* From 44 to 50 us a 1 mV, 1 MHz ripple rides on it; the second sine, six periods later and
* in antiphase, ends it. At 10 mV the output ripple reached the clamp.
vsup vs0 0 pwl(0 0 10u {vdd})
vrip vs1 vs0 sin(0 1m 1meg 44u)
vripe vdd vs1 sin(0 -1m 1meg 50u)
vr vrs 0 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* 10 uA at 1 MHz into OUT from 50 to 56 us, for the closed-loop output impedance
iz 0 out sin(0 10u 1meg 50u)
ize 0 out sin(0 -10u 1meg 56u)

* load: NMOS mirror 1:10 from a 400 uA reference, 4 mA, present from power-up
iref vdd lref pwl(0 0 10u 400u)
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

* quadrature mixers: each signal times sin and cos of the 1 MHz phase, integrated over whole
* periods by the measures below
bs1 m_out_s 0 v=v(out) * sin(2 * pi * 1meg * (time - 44u))
bc1 m_out_c 0 v=v(out) * cos(2 * pi * 1meg * (time - 44u))
bs2 m_vdd_s 0 v=v(vdd) * sin(2 * pi * 1meg * (time - 44u))
bc2 m_vdd_c 0 v=v(vdd) * cos(2 * pi * 1meg * (time - 44u))
bs3 m_gate_s 0 v=v(xdut.xcore.gate) * sin(2 * pi * 1meg * (time - 44u))
bc3 m_gate_c 0 v=v(xdut.xcore.gate) * cos(2 * pi * 1meg * (time - 44u))

.options method=gear reltol=1e-4
.control
set num_threads=1

* start from a supply ramp with the 4 mA load present, check it has settled, then the ripple;
* gm and gds of the pass device are read from the model while it is idle
save v(out) v(vdd) v(xdut.xcore.trip) v(xdut.xcore.ovr) i(vload) v(m_out_s) v(m_out_c) v(m_vdd_s) v(m_vdd_c) v(m_gate_s) v(m_gate_c)
save @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[gm] @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[gds]
tran 1n 56u 0 10n
let tend = time[length(time) - 1]
if tend < 56u * 0.999
  echo "Error: psrr bench, the transient stopped at $&tend s"
  quit 1
end
let t_out = -1
let t_pp = -1
let t_trip = -1
let t_ovr = -1
let t_load = -1
meas tran t_out avg v(out) from=42u to=44u > /dev/null
meas tran t_pp pp v(out) from=42u to=44u > /dev/null
meas tran t_trip max v(xdut.xcore.trip) from=42u to=56u > /dev/null
meas tran t_ovr max v(xdut.xcore.ovr) from=42u to=56u > /dev/null
meas tran t_load avg i(vload) from=42u to=44u > /dev/null
if (t_out = -1) or (t_pp = -1) or (t_trip = -1) or (t_ovr = -1) or (t_load = -1)
  echo "Error: psrr bench, the settled state after the ramp was not measured"
  quit 1
end
let vh = v(vdd)[length(time) - 1] / 2
if (t_pp > 5m) or (abs(t_out - 0.8) > 0.04) or (abs(t_load - 4m) > 0.4m)
  echo "Error: psrr bench, the regulator is not idle at 4 mA after the ramp (OUT $&t_out V, $&t_pp V peak to peak, load $&t_load A)"
  quit 1
end
if (t_trip > vh) or (t_ovr > vh)
  echo "Error: psrr bench, TRIP or OVR fired during the ripple, so the response is not small-signal"
  quit 1
end

* in-phase and quadrature parts over four whole periods of each window
set names = ( out_s out_c vdd_s vdd_c gate_s gate_c )
foreach name $names
  let q_$name = -1
  meas tran q_$name integ v(m_$name) from=46u to=50u > /dev/null
end
let qz_s = -1
let qz_c = -1
let g_m = -1
let g_ds = -1
meas tran qz_s integ v(m_out_s) from=52u to=56u > /dev/null
meas tran qz_c integ v(m_out_c) from=52u to=56u > /dev/null
meas tran g_m avg @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[gm] from=42u to=44u > /dev/null
meas tran g_ds avg @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[gds] from=42u to=44u > /dev/null
if (q_out_s = -1) or (q_out_c = -1) or (q_vdd_s = -1) or (q_vdd_c = -1) or (q_gate_s = -1) or (q_gate_c = -1) or (qz_s = -1) or (qz_c = -1) or (g_m = -1) or (g_ds = -1)
  echo "Error: psrr bench, a quadrature measure found nothing"
  quit 1
end

* amplitudes (2/T times the integral) and phases at 1 MHz
let a_out = 2 / 4u * sqrt(q_out_s^2 + q_out_c^2)
let a_vdd = 2 / 4u * sqrt(q_vdd_s^2 + q_vdd_c^2)
let a_gate = 2 / 4u * sqrt(q_gate_s^2 + q_gate_c^2)
let a_z = 2 / 4u * sqrt(qz_s^2 + qz_c^2)
if (a_vdd < 0.5m) or (a_out <= 0) or (a_z <= 0)
  echo "Error: psrr bench, the ripple did not reach the regulator ($&a_vdd V on VDD)"
  quit 1
end
let psrr = 20 * log10(a_vdd / a_out)
let track = a_gate / a_vdd
let k = (q_gate_s + j(q_gate_c)) / (q_vdd_s + j(q_vdd_c))
let track_deg = ph(k) * 180 / pi
let zout = a_z / 10u
let gm_ms = g_m * 1000
let gds_ms = g_ds * 1000
echo "psrr_1mhz_db = $&psrr"
echo "gate_track_1mhz = $&track"
echo "gate_track_deg_1mhz = $&track_deg"
echo "zout_1mhz_ohm = $&zout"
echo "pass_gm_ms = $&gm_ms"
echo "pass_gds_ms = $&gds_ms"
.endc
.end
