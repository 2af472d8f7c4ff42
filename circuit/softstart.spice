* kahvi-rail soft start
.subckt softstart VDD VSS VREF EN ENB NB VREFS READY READYB

* filter the reference, 2 us
* 1360 ohm/sq, 147 squares
xr VREF VREFS VSS rhigh w=0.5u l=73.5u b=0 m=1
* 10 pF, 4444 um2
xc VREFS VSS cap_cmim w=66.7u l=66.7u

* reset VREFS while EN is low
* Two switches in series, their midpoint held at VDD while EN is high. A single switch
* leaks about 1 nA at fast_hot, which is 0.17 mV across the 200 kOhm.
xrst1 VREFS ENB R VSS sg13_lv_nmos w=1u l=0.13u
xrst2 R ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
xrsth R ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* compare VREFS with VREF, 250 nA tail
* Six fingers on VREFS against three on VREF put the trip n*UT*ln(2), about 3 % of VREF,
* below VREF, with no divider on either input.
xtail T NB VSS VSS sg13_lv_nmos w=0.5u l=2u
xin1 X VREFS T VSS sg13_lv_nmos w=24u l=2u ng=6
xin2 D VREF T VSS sg13_lv_nmos w=12u l=2u ng=3
xld D D VDD VDD sg13_lv_pmos w=8u l=2u ng=2
xlo X D VDD VDD sg13_lv_pmos w=8u l=2u ng=2

* add a seventh finger once READY is high
xinh H VREFS T VSS sg13_lv_nmos w=4u l=2u
xsw X READY H VSS sg13_lv_nmos w=0.3u l=0.13u

* amplify, 125 nA sink
* Below about 0.7 V of supply the load diode starves and X falls with D. The PMOS has an
* eighth of the diode's W/L, so at X = D it stays well under the sink and Y reads not ready.
* The sink needs NB while the supply ramps: with IBIAS late, Y floats and READY can rise early.
xgp Y X VDD VDD sg13_lv_pmos w=1u l=2u
xgn Y NB VSS VSS sg13_lv_nmos w=0.25u l=2u

* hold not ready while EN is low
xxr X EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xyr Y ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* gate with EN
xnp1 N Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnp2 N EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnn1 N Y M VSS sg13_lv_nmos w=0.3u l=0.13u
xnn2 M EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* drive READY (100 fF) and READYB
* The NMOS is the stronger side to keep READY low early in a supply ramp, while N is
* still undefined.
xrp READY N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrn READY N VSS VSS sg13_lv_nmos w=1u l=0.13u
xbp READYB READY VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbn READYB READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends softstart
