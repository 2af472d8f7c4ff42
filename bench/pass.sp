* kahvi-rail pass device headroom at 4 mA
.include ../circuit/pass.spice

* pass device with OUT at 0.8 V and the sense drains at mid-supply
xdut vdd 0 gate out tail ea iso icl pass
vsup vdd 0 {vdd}
vout out 0 0.8
vtail tail 0 0.5
vea ea 0 0.5
viso iso 0 0.5
vicl icl 0 0.5

* GATE swept up from VSS until the pass current falls to 4 mA
vgate gate 0 0
.dc vgate 0 1.4 1m

.control
run
meas dc gate_4ma find v(gate) when i(vout)=4m
let gate_4ma_mv = gate_4ma * 1000
print gate_4ma_mv
.endc
.end
