* kahvi-rail error amplifier
* Two-stage Miller amplifier with a PMOS input pair; EA_OUT rises with INP (FB).
* Both stages track the load. The pass block's sense copies feed TAIL (1/2000 of the pass
* current) and EA_OUT (1/100, beside the fixed load xm6), so the second stage always runs at
* twenty times the tail and X sits at d1 at every load. gm1/Cc, and with it the
* crossing, then follows the output pole from 0 to 4 mA.
.subckt ea VDD VSS INP INN PB TAIL X EA_OUT

* fixed tail: 12.5 nA, sets the no-load crossing near 50 kHz
xmt TAIL PB VDD VDD sg13_lv_pmos w=0.15u l=6u

* input pair: 20/2, weak inversion at every load
xm1 d1 INN TAIL VDD sg13_lv_pmos w=20u l=2u ng=2
xm2 X INP TAIL VDD sg13_lv_pmos w=20u l=2u ng=2

* mirror load: long, so the mirror holds its ratio with X away from d1
xm3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=4u
xm4 X d1 VSS VSS sg13_lv_nmos w=1u l=4u

* second stage: 40x the mirror's W at 40x its current (20x the tail), same density as xm4
xm5 EA_OUT X VSS VSS sg13_lv_nmos w=40u l=4u ng=4
xm6 EA_OUT PB VDD VDD sg13_lv_pmos w=1u l=2u

* Miller capacitor 10 pF; 5 kOhm nulling resistor, near 1/gm5 at 4 mA
xcc X ncc cap_cmim w=81.6u l=81.6u
xrz ncc EA_OUT VSS rppd w=0.5u l=9.5u b=0 m=1
.ends ea
