* kahvi-rail output capacitor
* Four 10 pF units of cap_cmim (1.5 fF/um2), 40 pF on OUT.
.subckt cout OUT VSS
xc1 OUT VSS cap_cmim w=81.65u l=81.65u
xc2 OUT VSS cap_cmim w=81.65u l=81.65u
xc3 OUT VSS cap_cmim w=81.65u l=81.65u
xc4 OUT VSS cap_cmim w=81.65u l=81.65u
.ends cout
