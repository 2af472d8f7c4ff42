* kahvi-rail source follower
* PMOS follower from EA_OUT to GATE. Its fixed 4 uA source has its gate held to VSS above
* 100 kHz, so its current carries the supply ripple and GATE follows VDD (PSRR). The
* load-tracked part of the follower current comes unfiltered from the pass block's GATE diode.
.subckt sf VDD VSS EA_OUT GATE PB EN

* follower: 200/1 in 20 fingers, body to source
xmf VSS EA_OUT GATE GATE sg13_lv_pmos w=200u l=1u ng=20

* current source: four PMOS units, 4 uA
xmc GATE pbf VDD VDD sg13_lv_pmos w=16u l=2u

* supply-tracking filter: 1 MOhm rhigh and 1.6 pF, 100 kHz
xrf PB pbf VSS rhigh w=0.5u l=367u b=0 m=1
xcf pbf VSS cap_cmim w=32.7u l=32.7u

* pass off while disabled
xoff GATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sf
