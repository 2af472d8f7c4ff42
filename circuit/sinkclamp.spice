* kahvi-rail sink and clamp
.subckt sinkclamp VDD VSS TRIP OVR NB PB ICL GATE X

* sink target: a 1/2000 replica of the pass device at 2 uA sits where GATE carries 4 mA
xrn g2 NB VSS VSS sg13_lv_nmos w=4u l=2u ng=2
xrep r r VDD VDD sg13_lv_pmos w=2u l=0.13u
* level shift to the sink's gate; 1/15 of the sink, so it passes 30 uA with GATE on target
xmr g2 g2 r VDD sg13_lv_pmos w=20u l=0.13u ng=10
* 5 pF keeps the sink's own gate-source charge from dragging g2 down with GATE
xrc g2 VSS cap_cmim w=58u l=58u

* sink: while TRIP is high, pull GATE toward the target; with the X share below, 4.5 mA leaves
* GATE at no-load level (0.2 V above the target), and the pull-up balances it on the target
xms sd g2 GATE VDD sg13_lv_pmos w=300u l=0.13u ng=30
xsw sd TRIP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4

* Miller charge: a quarter of the pull lands on X, so EA_OUT follows GATE down. At 200 um it
* dragged EA_OUT 0.1 V on a 0.5 mA step at 4 mA, and sink and clamp then took turns for good.
xmx xd g2 GATE VDD sg13_lv_pmos w=100u l=0.13u ng=10
* The switch is 0.5 um long: at 0.13 um it leaked 12 nA into X at 85 C, a third of the ea's
* no-load tail, and held X up against the mirror.
xxw xd tripb X VDD sg13_lv_pmos w=20u l=0.5u ng=2
xtip tripb TRIP VDD VDD sg13_lv_pmos w=2u l=0.13u
xtin tripb TRIP VSS VSS sg13_lv_nmos w=1u l=0.13u

* hold GATE up with 50 uA while TRIP is high, so the sink's tail stops on the target
* instead of creeping past it for as long as the comparator takes to release
xpu pu PB VDD VDD sg13_lv_pmos w=200u l=2u ng=20
xpw GATE tripb pu VDD sg13_lv_pmos w=10u l=0.13u

* clamp measure: the 1/200 pass copy less 2.5 uA, so only pass current above 0.5 mA counts
xct ICL NB VSS VSS sg13_lv_nmos w=5u l=2u
xcd ICL ICL VSS VSS sg13_lv_nmos w=2u l=0.5u

* copy the excess, x2, to a PMOS diode; live whenever the load is above 0.5 mA
xco pd ICL VSS VSS sg13_lv_nmos w=4u l=0.5u
xcpd pd pd VDD VDD sg13_lv_pmos w=4u l=0.13u

* clamp: while OVR is high, lift GATE by half the diode current, about 17 uA at 4 mA of load,
* fading as the pass current falls to 0.5 mA. At 70 uA the clamp and the follower
* held OUT in a relaxation at 4 mA that never ended: each lift erased by the follower let OUT
* rise to OVR again, and the fall after it reached the trip.
xcsw cs ovrb VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4
xcpo GATE pd cs VDD sg13_lv_pmos w=2u l=0.13u
xoip ovrb OVR VDD VDD sg13_lv_pmos w=2u l=0.13u
xoin ovrb OVR VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends sinkclamp
