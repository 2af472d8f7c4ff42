* kahvi-rail overshoot comparator
.subckt cmpo VDD VSS INP INN NB IPASS READY OVR

* bias from the pass-current copy, plus a small fixed part from NB
* the diode sinks IPASS; 20 uA at 4 mA keeps it out of deep strong inversion
xd IPASS IPASS VSS VSS sg13_lv_nmos w=8u l=2u ng=4
* input stage tail: IPASS 1:1 and half an NB unit
xt1 s1 IPASS VSS VSS sg13_lv_nmos w=8u l=2u ng=4
xt1f s1 NB VSS VSS sg13_lv_nmos w=1u l=2u
* 0.49 pF holds s1 through the edge
xcs1 s1 VSS cap_cmim w=18u l=18u

* input pair and mirror load
* VREFS sits on the diode side so that the rising FO edge, coupled onto a, pulls x the same way as xm2
xm1 a INN s1 VSS sg13_lv_nmos w=24u l=1u ng=6
xm2 x INP s1 VSS sg13_lv_nmos w=24u l=1u ng=6
xm3 a a VDD VDD sg13_lv_pmos w=2u l=0.5u
xm4 x a VDD VDD sg13_lv_pmos w=2u l=0.5u
* lead: 0.6 pF lifts a with FO, so xm4 starts to let go of x before the crossing.
* It loads FO, so the divider's FO capacitors must count it.
xca INP a cap_cmim w=20u l=20u
* about 16 kOhm keeps x within about 70 mV of a at rest, for a short R*C at x
xrc a x VSS rhigh w=0.5u l=6u b=0 m=1

* second stage, a against x: IPASS 1:1 and a quarter NB unit
* s2 is left free: held, it would sit at the level set by x at rest and starve xm5 after the trip
xt2 s2 IPASS VSS VSS sg13_lv_nmos w=8u l=2u ng=4
xt2f s2 NB VSS VSS sg13_lv_nmos w=0.5u l=2u
xm5 u a s2 VSS sg13_lv_nmos w=2u l=0.5u ng=2
xm6 r x s2 VSS sg13_lv_nmos w=2u l=0.5u ng=2

xm7 r r VDD VDD sg13_lv_pmos w=2u l=0.5u
xm8 u r VDD VDD sg13_lv_pmos w=2u l=0.5u

* hysteresis: a small pull-up on a while OVR is high
xh1 h r VDD VDD sg13_lv_pmos w=0.3u l=2u
xh2 a zb h VDD sg13_lv_pmos w=0.3u l=0.13u

* buffer u to OVR, gated by READY
xi1p z u VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xi1n z u VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg1p zb z VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xg2p zb READY VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xg1n zb z g VSS sg13_lv_nmos w=1u l=0.13u
xg2n g READY VSS VSS sg13_lv_nmos w=1u l=0.13u
* 200 fF of clamp gates and wire
xi3p OVR zb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xi3n OVR zb VSS VSS sg13_lv_nmos w=3u l=0.13u

* hold u high, so OVR low, while NB is at VSS
xq1 n NB VSS VSS sg13_lv_nmos w=2u l=2u
xq2 n VSS nm VDD sg13_lv_pmos w=0.15u l=10u
xq3 nm VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
xq4 on n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xq5 on n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xq6 u on VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends cmpo
