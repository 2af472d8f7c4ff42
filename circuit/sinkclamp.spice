* kahvi-rail sink and clamp
* Sink: while TRIP is high, a three-leg NMOS pair compares FB with VREFS. Its VREFS legs pull
* GATE down (0.39-0.42 mA for FB 0-40 mV low, typical) and lift X, the ea's first-stage output,
* by half as much, so the Miller charge moves with GATE and EA_OUT lands with it instead of the
* follower pulling GATE back after release. Clamp: while OVR is high, the FB side of a pair lifts
* GATE (73-95 uA for FB 20-60 mV high) and, through small copies, pulls X down by a tenth and
* lifts EA_OUT by a sixth, so EA_OUT rises with GATE. Every leg is dark while its comparator
* output is low.
.subckt sinkclamp VDD VSS TRIP OVR FB VREFS NB PB GATE X EA_OUT

* NMOS limiter bias: 2 uA into a 0.5/0.13 diode
xlbp vln PB VDD VDD sg13_lv_pmos w=8u l=2u
xlbn vln vln VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xlbc vln VSS cap_cmim w=18u l=18u

* sink tail: TRIP switch over a x500 limiter, about 1 mA shared by the three legs
xsl ns vln VSS VSS sg13_lv_nmos w=250u l=0.13u ng=25
xsw st TRIP ns VSS sg13_lv_nmos w=10u l=0.13u ng=2

* sink pair: VREFS leg on GATE, FB leg to VDD, second VREFS leg lifts X through a mirror
xsa GATE VREFS st VSS sg13_lv_nmos w=20u l=0.3u ng=2
xsb VDD FB st VSS sg13_lv_nmos w=20u l=0.3u ng=2
xsx sxd VREFS st VSS sg13_lv_nmos w=20u l=0.3u ng=2
xsxd sxd sxd VDD VDD sg13_lv_pmos w=4u l=0.3u
xsxo X sxd VDD VDD sg13_lv_pmos w=4u l=0.3u

* clamp tail: OVR switch over a x44 limiter, 88 uA nominal
xcl nc vln VSS VSS sg13_lv_nmos w=22u l=0.13u ng=3
xcw ct OVR nc VSS sg13_lv_nmos w=8u l=0.13u

* clamp pair: FB side mirrored into GATE, VREFS side to VDD
xca VDD VREFS ct VSS sg13_lv_nmos w=14u l=0.3u ng=2
xcb cbd FB ct VSS sg13_lv_nmos w=14u l=0.3u ng=2
xcbd cbd cbd VDD VDD sg13_lv_pmos w=28u l=0.3u ng=3
xcbo GATE cbd VDD VDD sg13_lv_pmos w=28u l=0.3u ng=3

* ea help while clamping: X pulled through an NMOS mirror, EA_OUT lifted a little more, so
* EA_OUT rises instead of being dragged down through the Miller capacitor
xcbx dxn cbd VDD VDD sg13_lv_pmos w=2.8u l=0.3u
xdxn dxn dxn VSS VSS sg13_lv_nmos w=4u l=0.3u
xnx X dxn VSS VSS sg13_lv_nmos w=4u l=0.3u
xcbe EA_OUT cbd VDD VDD sg13_lv_pmos w=4u l=0.3u
.ends sinkclamp
