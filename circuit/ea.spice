* kahvi-rail error amplifier
* Two-stage Miller amplifier with a PMOS input pair; EA_OUT rises with INP (FB).
* Both stages track the load. The pass block's sense copies feed TAIL (1/2000 of the pass
* current) and EA_OUT (1/100, beside the fixed load xm6), so the second stage always runs at
* twenty times the tail and X sits at d1 at every load. gm1/Cc, and with it the
* crossing, then follows the output pole from 0 to 4 mA.
.subckt ea VDD VSS INP INN PB TAIL BOOST X EA_OUT

* fixed tail: 12.5 nA
xmt TAIL PB VDD VDD sg13_lv_pmos w=0.15u l=6u

* input pair: 20/2, weak inversion at every load, 5/6 of the tail
xm1 d1 INN TAIL VDD sg13_lv_pmos w=20u l=2u ng=2
xm2 X INP TAIL VDD sg13_lv_pmos w=20u l=2u ng=2

* mirror load: long, so the mirror holds its ratio with X away from d1
xm3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=4u
xm4 X d1 VSS VSS sg13_lv_nmos w=1u l=4u

* second stage: 48x the mirror's W at 48x its current, same density as xm4
xm5 EA_OUT X VSS VSS sg13_lv_nmos w=48u l=4u ng=6
xm6 EA_OUT pbf VDD VDD sg13_lv_pmos w=1u l=2u

* load gate filter: 1 MOhm rhigh and 1.6 pF, 100 kHz
xrf PB pbf VSS rhigh w=0.5u l=367u b=0 m=1
xcf pbf VSS cap_cmim w=32.7u l=32.7u

* Miller capacitor 10 pF; 5 kOhm nulling resistor, near 1/gm5 at 4 mA
xcc X ncc cap_cmim w=81.6u l=81.6u
xrz ncc EA_OUT VSS rppd w=0.5u l=9.5u b=0 m=1

* error replica: 1/6 of the tail
xr1 ra INN TAIL VDD sg13_lv_pmos w=4u l=2u
xr2 rb INP TAIL VDD sg13_lv_pmos w=4u l=2u
xra ra ra VSS VSS sg13_lv_nmos w=1u l=4u
xrb rb rb VSS VSS sg13_lv_nmos w=1u l=4u

* The rectifiers return 4 (I1 - 1.25 I2) to the tail, so the tail grows with the error, at most
* threefold while both pair sides conduct (loop gain 4/6), and stays at the load-tracked value
* within about 7 mV of balance, where the replica's offset would otherwise leak into the no-load
* crossing. Once X rails, the replica takes the whole tail and the boost runs up to about 1.7 uA.

* rectifier, FB low
xpa copya ra VSS VSS sg13_lv_nmos w=1u l=4u
xqa copya copya VDD VDD sg13_lv_pmos w=2u l=4u
xsa hi rb VSS VSS sg13_lv_nmos w=1u l=4u
xca hi copya VDD VDD sg13_lv_pmos w=2.5u l=4u
xda hi hi VDD VDD sg13_lv_pmos w=1u l=2u
xoa TAIL hi VDD VDD sg13_lv_pmos w=4u l=2u

* rectifier, FB high
xpb copyb rb VSS VSS sg13_lv_nmos w=1u l=4u
xqb copyb copyb VDD VDD sg13_lv_pmos w=2u l=4u
xsb lo ra VSS VSS sg13_lv_nmos w=1u l=4u
xcb lo copyb VDD VDD sg13_lv_pmos w=2.5u l=4u
xdb lo lo VDD VDD sg13_lv_pmos w=1u l=2u
xob TAIL lo VDD VDD sg13_lv_pmos w=4u l=2u

* start-up boost: 0.25 uA into the tail and 5 uA into EA_OUT while BOOST is high.
* The second-stage share keeps X near d1 and moves the Miller zero out of the no-load band.
xbi boostb BOOST VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbn boostb BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xbt bt PB VDD VDD sg13_lv_pmos w=1u l=2u
xbts TAIL boostb bt VDD sg13_lv_pmos w=1u l=0.13u
xbo bo PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2
xbos EA_OUT boostb bo VDD sg13_lv_pmos w=1u l=0.13u
.ends ea
