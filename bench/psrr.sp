* kahvi-rail supply rejection at 4 mA
.include ../circuit/kahvi_rail.spice

* regulator, code 8
xdut vdd 0 vref ibias en t3 t0 t0 t0 out kahvi_rail

* supply with the AC stimulus, and reference, bias and pins through source impedances
vsup vdd 0 dc {vdd} ac 1
vr vrs 0 0.6
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* load: NMOS mirror 1:10 from a 400 uA reference, 4 mA
iref vdd lref dc 400u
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
set failed = 0

* check the operating point: in regulation, fast path idle, load near 4 mA
op
let vout = v(out)
let iload = i(vload)
if abs(vout - 0.8) > 0.04
  echo "Error: psrr bench, OUT is $&vout V at the operating point, not regulating"
  set failed = 1
end
if (v(xdut.trip) > v(vdd) / 2) or (v(xdut.ovr) > v(vdd) / 2)
  echo "Error: psrr bench, the comparator or the clamp is tripped at the operating point"
  set failed = 1
end
if abs(iload - 4m) > 0.4m
  echo "Error: psrr bench, load is $&iload A, expected 4 mA"
  set failed = 1
end

* check the operating point holds: OUT must not swing, nor grow, in a transient from it
tran 1n 5u
let tend = time[length(time) - 1]
if tend < 5u * 0.999
  echo "Error: psrr bench, the transient stopped at $&tend s"
  quit 1
end
let early = -1
let late = -1
meas tran early pp v(out) from=1u to=2u > /dev/null
meas tran late pp v(out) from=4u to=5u > /dev/null
if (early = -1) or (late = -1)
  echo "Error: psrr bench, no output swing measured"
  quit 1
end
if (late > 1m) or ((late > 10u) and (late > 2 * early))
  let early_uv = early * 1e6
  let late_uv = late * 1e6
  echo "Error: psrr bench, OUT swings $&early_uv uV then $&late_uv uV peak to peak in a transient from the operating point, which is not stable"
  set failed = 1
end

* ripple transfer at 1 MHz
ac lin 1 1meg 1meg
let psrr = -db(v(out) / v(vdd))
let track = mag(v(xdut.gate) / v(vdd))
if $failed = 1
  quit 1
end
echo "psrr_1mhz_db = $&psrr"
echo "gate_track_1mhz = $&track"
.endc
.end
