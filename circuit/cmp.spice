* kahvi-rail fast-path comparator
.subckt cmp VDD VSS INP INN NB TRIP

* take the input stage tail from NB and hold its node with a capacitor
* six NB units, 6 uA, L as in the bias cell
xt1 s1 NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6
* 0.49 pF, about ten times the pair's Cgs, so a fast INN edge moves only xm2
xcs1 s1 VSS cap_cmim w=18u l=18u

* compare INN with INP; xrc ties x to the diode node a, so x stays linear near the trip
* 24 um2 each for 1.1 mV pair sigma; L of 1u keeps the channel charge small
xm1 a INP s1 VSS sg13_lv_nmos w=24u l=1u ng=6
* second half of the matched pair, its own instance
xm2 x INN s1 VSS sg13_lv_nmos w=24u l=1u ng=6
* strong inversion, so the load adds little to the offset
xm3 a a VDD VDD sg13_lv_pmos w=2u l=2u ng=2
* copy of xm3; two fingers share one small drain on x
xm4 x a VDD VDD sg13_lv_pmos w=2u l=2u ng=2
* about 68 kOhm: gain near 3 from INN to x-a at a lag near 0.8 ns
xrc a x VSS rhigh w=0.5u l=25u b=0 m=1

* compare x with a on a second held tail, which lends the decision its charge
* three NB units, 3 uA
xt2 s2 NB VSS VSS sg13_lv_nmos w=6u l=2u ng=3
* 0.49 pF supplies xm5 while u falls, then xt2 restores it
xcs2 s2 VSS cap_cmim w=18u l=18u
* 4 um2 each: 2.8 mV pair sigma, divided by the first stage's gain
xm5 m5 x s2 VSS sg13_lv_nmos w=4u l=1u ng=4
* matched to xm5
xm6 r a s2 VSS sg13_lv_nmos w=4u l=1u ng=4
* cascode with its gate at VDD keeps the swing of u off x
xm5c u VDD m5 VSS sg13_lv_nmos w=1u l=0.13u
* diode on the static side; its current stays put during a trip
xm7 r r VDD VDD sg13_lv_pmos w=2u l=1u ng=2
* matched to xm7; u falls once x passes a
xm8 u r VDD VDD sg13_lv_pmos w=2u l=1u ng=2

* add a small pull-up on x while tripped, for a few mV of hysteresis at INN
* long and narrow, a small fraction of the xm7 current
xh1 h r VDD VDD sg13_lv_pmos w=0.3u l=2u
* switch, on while zb is low
xh2 x zb h VDD sg13_lv_pmos w=0.3u l=0.13u

* buffer u to TRIP: u falls at the trip, z rises, zb falls, TRIP rises
* small, so that u carries little load
xi1p z u VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xi1n z u VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* fan-out about four
xi2p zb z VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xi2n zb z VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* one 5 um finger lifts the 120 fF of sink gates and wire in under 0.1 ns
xi3p TRIP zb VDD VDD sg13_lv_pmos w=5u l=0.13u
xi3n TRIP zb VSS VSS sg13_lv_nmos w=2u l=0.13u

* hold u high, so TRIP low, while NB is at VSS (EN low)
* one NB unit, 1 uA, outweighs the weak pull-up below
xq1 n NB VSS VSS sg13_lv_nmos w=2u l=2u
* two long devices in series, about 0.3 uA
xq2 n VSS nm VDD sg13_lv_pmos w=0.15u l=10u
xq3 nm VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
* minimum-size inverter
xq4 on n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xq5 on n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* pulls u to VDD once on falls
xq6 u on VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends cmp
