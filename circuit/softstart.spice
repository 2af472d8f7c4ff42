* kahvi-rail soft start
* VREF through 200 kOhm of rhigh onto 10 pF: VREFS rises with a 2 us time constant.
.subckt softstart VSS VREF ENB VREFS

* 1360 ohm/sq, 147 squares
xr VREF VREFS VSS rhigh w=0.5u l=73.5u b=0 m=1

* 10 pF, 4444 um2
xc VREFS VSS cap_cmim w=66.7u l=66.7u

* reset while EN is low: 10 pF to 10 mV in well under the 1 us low pulse
xrst VREFS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends softstart
