* kahvi-rail quiescent current at no load
.include ../circuit/kahvi_rail.spice

* regulator, code 8, with ammeters in the supply and bias pins
xdut vddp 0 vref ibp en t3 t0 t0 t0 out kahvi_rail
vidd vdd vddp 0
vib ibias ibp 0

* supply ramped up in 10 us, with the reference following it to 0.6 V as an on-chip one would
* (bias and pins through source impedances)
vsup vdd 0 pwl(0 0 10u {vdd})
vr vrs 0 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* no load: the idle NMOS mirror stays on OUT for its leakage and capacitance
xlo1 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo2 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo3 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo4 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo5 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo6 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo7 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo8 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo9 out 0 0 0 sg13_lv_nmos w=4u l=0.5u
xlo10 out 0 0 0 sg13_lv_nmos w=4u l=0.5u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vdd) v(xdut.xcore.trip) v(xdut.xcore.ovr) i(vidd) i(vib)
tran 1n 50u 0 10n
let tend = time[length(time) - 1]
if tend < 50u * 0.999
  echo "Error: iq bench, the transient stopped at $&tend s"
  quit 1
end
set failed = 0

* average over the settled window, 40 to 50 us
let idd = -1
let ibp = -1
let vout = -1
let trip = -1
let ovr = -1
let vpp = -1
meas tran idd avg i(vidd) from=40u to=50u > /dev/null
meas tran ibp avg i(vib) from=40u to=50u > /dev/null
meas tran vout avg v(out) from=40u to=50u > /dev/null
meas tran trip max v(xdut.xcore.trip) from=40u to=50u > /dev/null
meas tran ovr max v(xdut.xcore.ovr) from=40u to=50u > /dev/null
meas tran vpp pp v(out) from=40u to=50u > /dev/null
if (idd = -1) or (ibp = -1) or (vout = -1) or (trip = -1) or (ovr = -1) or (vpp = -1)
  echo "Error: iq bench, a measure over 40 to 50 us found nothing"
  quit 1
end

* check the regulator is in regulation with its fast path idle
let itotal = (idd + ibp) * 1e6
if abs(vout - 0.8) > 0.04
  echo "Error: iq bench, OUT averages $&vout V over the window while the pins draw $&itotal uA, not regulating"
  set failed = 1
end
if vpp > 5m
  let vpp_mv = vpp * 1000
  echo "Error: iq bench, OUT moves $&vpp_mv mV peak to peak over the window, so it is not idle"
  set failed = 1
end
let vhalf = v(vdd)[length(time) - 1] / 2
if (trip > vhalf) or (ovr > vhalf)
  echo "Error: iq bench, the comparator or the clamp fires in the window"
  set failed = 1
end
if $failed = 1
  quit 1
end
echo "iq_ua = $&itotal"
.endc
.end
