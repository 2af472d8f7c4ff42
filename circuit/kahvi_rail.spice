* kahvi-rail top level
* Wiring only; the blocks come from their own files. Capacitors named cw* are estimated wire
* loads of the long nets, to be removed once the core is drawn and extracted.
.subckt kahvi_rail VDD VSS VREF IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 OUT

* bias, soft start and the slow loop
xbias VDD VSS EN IBIAS PB ENB bias
xss VSS VREF ENB VREFS softstart
xea VDD VSS FB VREFS PB TAIL X EA_OUT ea
xsf VDD VSS EA_OUT GATE PB sf
xpass VDD GATE OUT TAIL EA_OUT pass

* fast path: trip below target, overshoot above it
xcmp VDD VSS VREFS FC IBIAS TRIP cmp
xcmpo VDD VSS FO VREFS IBIAS OVR cmp
xsc VDD VSS TRIP OVR FB VREFS IBIAS PB GATE X EA_OUT sinkclamp

* output
xdiv OUT VSS FC FB FO TRIM3 TRIM2 TRIM1 TRIM0 div
xcout OUT VSS cout

* estimated wire loads
cwgate GATE VSS 100f
cwout OUT VSS 200f
cwea EA_OUT VSS 20f
cwx X VSS 10f
cwfb FB VSS 20f
cwfc FC VSS 20f
cwfo FO VSS 20f
cwtrip TRIP VSS 20f
cwovr OVR VSS 20f
.ends kahvi_rail
