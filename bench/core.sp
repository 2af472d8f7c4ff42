* kahvi-rail core testbench: trip level on OUT through the drawn FC tap

.include ../circuit/core.spice
.include ../circuit/pass.spice
.include ../circuit/div.spice
.include ../circuit/cmp.spice
.include ../circuit/cmpo.spice
.include ../circuit/sinkclamp.spice

.options method=gear reltol=1e-4

* supply, the pass device held off, sink pull-up off, trim code 8
vsup vdd 0 {vdd}
vgate gate vdd 0
vpb pb vdd 0
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* bias: 1 uA into a 2u/2u diode as in the bias block, READY high, VREFS at 0.6 V
ibias vdd nb 1u
xmbias nb nb 0 0 sg13_lv_nmos w=2u l=2u
vready ready vdd 0
vref refs 0 0.6
rss refs vrefs 200k
css vrefs 0 10p

* loads on the sense and Miller lines that the ea and follower would take
rtail tail 0 1meg
rea ea_out 0 1meg
rx x 0 1meg

* OUT: down from 0.80 to 0.72 V at 20 mV/us
vout src 0 pwl(0 0.8 2u 0.8 6u 0.72)
rout src out 10

xdut vdd 0 vrefs nb ready pb gate out tail ea_out x fbd t3 t2 t1 t0 trip ovr core
covr ovr 0 200f

.control
set num_threads=1
save v(out) v(trip) v(vdd)
tran 2n 6u 0 5n

let half = v(vdd)[0] / 2
let trip_pre = -1
let trip_at = -1
meas tran trip_pre max v(trip) from=1u to=2u > /dev/null
meas tran trip_at when v(trip)=half rise=1 > /dev/null
if (trip_pre = -1) or (trip_pre > half)
  echo "Error: core bench, TRIP is not low with OUT at 0.8 V"
  quit 1
end
if trip_at = -1
  echo "Error: core bench, TRIP did not rise on the OUT ramp"
  quit 1
end
let trip_out = -1
meas tran trip_out find v(out) at=$&trip_at > /dev/null
if trip_out = -1
  echo "Error: core bench, OUT at the trip was not measured"
  quit 1
end
let trip_mv = trip_out * 1000
echo "trip_mv = $&trip_mv"
.endc
.end
