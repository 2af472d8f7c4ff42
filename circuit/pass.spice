* kahvi-rail pass device
* Main device 4000/0.13 in 400 fingers of 10 um: Vsg 0.425 V at 4 mA typical, GATE 0.54 V at
* slow_cold 4 mA, 6.8 uA of leakage at fast_hot against the 20 uA divider bleed.
* Three sense copies share its gate and source; on silicon they sit at the array's centre.
.subckt pass VDD GATE OUT TAIL EA_OUT

* main device
xmp OUT GATE VDD VDD sg13_lv_pmos w=4000u l=0.13u ng=400

* ea tail copy, 1/2000: 2 uA at 4 mA
xms TAIL GATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* ea second-stage copy, 1/100: 40 uA at 4 mA, twenty times the tail copy
xmf EA_OUT GATE VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4

* follower bias copy, 1/200, diode on GATE: 20 uA at 4 mA, GATE pole above 10 MHz there
xmg GATE GATE VDD VDD sg13_lv_pmos w=20u l=0.13u ng=2
.ends pass
