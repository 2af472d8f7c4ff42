* kahvi-rail bias and enable
* NB is the IBIAS pin: NMOS unit 2u/2u carries 1 uA there (Vgs 0.27 V typical).
* PB: PMOS unit 4u/2u carries 1 uA. EN low pulls NB to VSS and PB to VDD,
* which turns every mirror in the IP off.
.subckt bias VDD VSS EN NB PB ENB

* enable inverter; it only drives the reset switches, but with a 0.15 um NMOS the runs that
* chatter after start-up stopped with "timestep too small" at ENB
xinvp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xinvn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u

* input diode, 1 uA from the pin; L 2u for matching to every block's mirror
xmd NB NB VSS VSS sg13_lv_nmos w=2u l=2u
* NB reset: a few kOhm, far below the diode's 1/gm, so the pin current goes to VSS
xoff NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PMOS reference, 1 uA: one NMOS unit pulls it out of the PMOS diode
xmn1 PB NB VSS VSS sg13_lv_nmos w=2u l=2u
xmpd PB PB VDD VDD sg13_lv_pmos w=4u l=2u
* PB reset to VDD while EN is low
xpoff PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends bias
