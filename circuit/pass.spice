* kahvi-rail pass device
* Main device 4000/0.13 in 400 fingers of 10 um: Vsg 0.425 V at 4 mA typical, GATE 0.54 V at
* slow_cold 4 mA, 6.8 uA of leakage at fast_hot against the 20 uA divider bleed.
* The sense copies share its source; on silicon they sit at the array's centre.
.subckt pass VDD VSS GATE OUT TAIL EA_OUT ISO ICL

* main device
xmp OUT GATE VDD VDD sg13_lv_pmos w=4000u l=0.13u ng=400

* ea tail copy, 1/2000: 2 uA at 4 mA
xms TAIL GATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* ea second-stage copy, 1/100: 40 uA at 4 mA, twenty times the tail copy
xmf EA_OUT gf VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4

* follower bias copy, 1/200: 20 uA at 4 mA, GATE pole above 10 MHz there
xmg GATE gf VDD VDD sg13_lv_pmos w=20u l=0.13u ng=2

* overshoot comparator and clamp bias copies, 1/200 each: 20 uA at 4 mA, 0.1 uA at no load
xmo ISO GATE VDD VDD sg13_lv_pmos w=20u l=0.13u ng=2
xmc ICL GATE VDD VDD sg13_lv_pmos w=20u l=0.13u ng=2

* The second-stage and follower copies see GATE through a low-pass of about 120 ns
* (300 kOhm, 0.4 pF with their gates). Unfiltered, they follow the sink at once: 40 uA more
* into EA_OUT and 20 uA more into GATE pull GATE straight back up after the sink lets go.
* The tail copy stays unfiltered, so the ea speeds up with the load within nanoseconds.
xrf GATE gf VSS rhigh w=0.5u l=110u b=0 m=1
xcf gf VDD cap_cmim w=14u l=14u
.ends pass
