* kahvi-rail drawn core
* Wiring only; the blocks come from their own files. TRIP and OVR are ports as well, so the
* benches can still probe them once the core is simulated from its extracted netlist.
.subckt core VDD VSS VREFS NB READY PB GATE OUT TAIL EA_OUT X FBD TRIM3 TRIM2 TRIM1 TRIM0 TRIP OVR

* pass device and its sense copies
xpass VDD VSS GATE OUT TAIL EA_OUT ISO ICL pass

* fast path: trip below target, overshoot above it
xcmp VDD VSS VREFS FC NB READY TRIP cmp
xcmpo VDD VSS FO VREFS NB ISO READY OVR cmpo
xsc VDD VSS TRIP OVR NB PB ICL GATE X sinkclamp

* output divider
xdiv OUT VSS FC FBD FO TRIM3 TRIM2 TRIM1 TRIM0 div
.ends core
