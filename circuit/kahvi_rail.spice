* kahvi-rail top level
* Wiring only; the blocks come from their own files. Capacitors named cw* are estimated wire
* loads of the long nets, to be removed once the core is drawn and extracted.
.subckt kahvi_rail VDD VSS VREF IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 OUT
xcore VDD VSS VREF IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 OUT FB FB kahvi_rail_loop
.ends kahvi_rail

* The same regulator with FB split at the ea input (FBE) from the divider tap (FBD), so the
* loop bench can break the loop there. kahvi_rail ties the two.
.subckt kahvi_rail_loop VDD VSS VREF IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 OUT FBD FBE

* bias, soft start and the slow loop
xbias VDD VSS EN IBIAS PB ENB bias
xss VDD VSS VREF EN ENB IBIAS VREFS READY READYB X EA_OUT softstart
xea VDD VSS FBE VREFS PB TAIL READYB X EA_OUT ea
xsf VDD VSS EA_OUT GATE PB EN sf
xpass VDD VSS GATE OUT TAIL EA_OUT ISO ICL pass

* fast path: trip below target, overshoot above it
xcmp VDD VSS VREFS FC IBIAS READY TRIP cmp
xcmpo VDD VSS FO VREFS IBIAS ISO READY OVR cmpo
xsc VDD VSS TRIP OVR IBIAS PB ICL GATE X sinkclamp

* output
xdiv OUT VSS FC FBD FO TRIM3 TRIM2 TRIM1 TRIM0 div
xcout OUT VSS cout

* estimated wire loads
cwgate GATE VSS 100f
cwout OUT VSS 200f
cwea EA_OUT VSS 20f
cwx X VSS 10f
cwfb FBD VSS 20f
cwfc FC VSS 20f
cwfo FO VSS 20f
cwtrip TRIP VSS 20f
cwovr OVR VSS 20f
cwrdy READY VSS 20f
* ENB crosses from the bias block to the soft start. At 10 fF the runs that chatter stopped
* with "timestep too small" on this node.
cwenb ENB VSS 100f
.ends kahvi_rail_loop
