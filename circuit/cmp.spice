* kahvi-rail fast-path comparator
.subckt cmp VDD VSS INP INN NB READY TRIP

* input stage tail, nine NB units
xt1 s1 NB VSS VSS sg13_lv_nmos w=18u l=2u ng=9
xcs1 s1 VSS cap_cmim w=18u l=18u

* input pair and mirror load
* 24 um2 each for 1.1 mV pair sigma; L of 1u keeps the channel charge small
xm1 a INP s1 VSS sg13_lv_nmos w=24u l=1u ng=6
xm2 x INN s1 VSS sg13_lv_nmos w=24u l=1u ng=6
* short, small mirror: nodes a and x carry a few fF of gates each
xm3 a a VDD VDD sg13_lv_pmos w=2u l=0.5u
xm4 x a VDD VDD sg13_lv_pmos w=2u l=0.5u
* about 34 kOhm keeps x linear near the trip, gain near 3 from INN to x - a
xrc a x VSS rhigh w=0.5u l=12.5u b=0 m=1

* lead: 1.2 pF from INN pulls the mirror diode down with the slope of FC, so x starts to
* rise before the crossing. At 24 mV/ns this is about 29 uA into a, and it trips the
* comparator about 1.2 ns earlier than the pair alone would; on slow ramps it does nothing.
* It loads FC, which the divider's FC capacitor counts.
xca INN a cap_cmim w=28u l=28u

* second stage, x against a on its own held tail of nine NB units
xt2 s2 NB VSS VSS sg13_lv_nmos w=18u l=2u ng=9
xcs2 s2 VSS cap_cmim w=18u l=18u
* small pair and mirror, no cascode: u is the slowest node, so it carries as little as it can
xm5 u x s2 VSS sg13_lv_nmos w=2u l=0.5u ng=2
xm6 r a s2 VSS sg13_lv_nmos w=2u l=0.5u ng=2
xm7 r r VDD VDD sg13_lv_pmos w=1u l=0.5u
xm8 u r VDD VDD sg13_lv_pmos w=1u l=0.5u

* hysteresis: a small pull-up on x while tripped
xh1 h r VDD VDD sg13_lv_pmos w=0.3u l=2u
xh2 x zb h VDD sg13_lv_pmos w=0.3u l=0.13u

* buffer u to TRIP, gated by READY
xi1p z u VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xi1n z u VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg1p zb z VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xg2p zb READY VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xg1n zb z g VSS sg13_lv_nmos w=1u l=0.13u
xg2n g READY VSS VSS sg13_lv_nmos w=1u l=0.13u
* 200 fF of sink gates and wire
xi3p TRIP zb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xi3n TRIP zb VSS VSS sg13_lv_nmos w=3u l=0.13u

* hold u high, so TRIP low, while NB is at VSS
* one NB unit outweighs the 0.3 uA pull-up of the long pair
xq1 n NB VSS VSS sg13_lv_nmos w=2u l=2u
xq2 n VSS nm VDD sg13_lv_pmos w=0.15u l=10u
xq3 nm VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
xq4 on n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xq5 on n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xq6 u on VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends cmp
