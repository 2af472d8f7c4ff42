* kahvi-rail sink current at the trip
.include ../circuit/sinkclamp.spice

* block tripped, clamp idle, GATE 0.2 V below the supply
xdut vdd 0 trip ovr nb pb icl gate x sinkclamp
vsup vdd 0 {vdd}
vtrip trip 0 {vdd}
vovr ovr 0 0
vgate gate 0 {vdd-0.2}
vx x 0 0.5

* bias pins as the bias block drives them: 1 uA diodes
inb 0 nb 1u
xmdn nb nb 0 0 sg13_lv_nmos w=2u l=2u
ipb pb 0 1u
xmdp pb pb vdd vdd sg13_lv_pmos w=4u l=2u

* ICL from a 1 uA pass copy, below the clamp threshold
iicl 0 icl 1u

.control
set num_threads=1
let sink_ma = -1
op
let sink_ma = -1000 * i(vgate)
if sink_ma < 0
  echo "error: no sink current"
  quit 1
end
print sink_ma
.endc
.end
