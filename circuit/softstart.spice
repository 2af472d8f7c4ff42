* kahvi-rail soft start
.subckt softstart VDD VSS VREF EN ENB NB VREFS READY READYB XEA EA_OUT

* filter the reference, about 1.5 us
* 1360 ohm/sq, 147 squares
xr VREF VREFS VSS rhigh w=0.5u l=73.5u b=0 m=1
* 6.7 pF, 4444 um2
xc VREFS VSS cap_cmim w=66.7u l=66.7u

* sense supply headroom
* S rises once VDD is a PMOS Vsg above VREF at 25 nA in 2u/2u, about twenty times the ea
* pair's current density, so the pair and its tail have room before VREFS is let go.
xdp S VREF VDD VDD sg13_lv_pmos w=2u l=2u
xdn S NB VSS VSS sg13_lv_nmos w=0.15u l=6u
xdip SB S VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdin SB S VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdop OK SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdon OK SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* hold while EN is low or the supply is short
xhp1 HOLD EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xhp2 HOLD OK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xhn1 HOLD EN HM VSS sg13_lv_nmos w=0.3u l=0.13u
xhn2 HM OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* reset VREFS during hold
* Two switches in series, their midpoint held at VDD otherwise. A single switch
* leaks about 1 nA at fast_hot, which is 0.17 mV across the 200 kOhm.
xrst1 VREFS HOLD R VSS sg13_lv_nmos w=1u l=0.13u
xrst2 R HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u
xrsth R HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* hold the ea's X at VSS
* Without it the pair has no headroom during the ramp, X rises with EA_OUT through the Miller
* capacitor, the pass turns on and OUT follows the supply to the top.
xxh XEA HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u

* hold EA_OUT at VDD while disabled, since PB then no longer feeds its load
xeh EA_OUT EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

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
