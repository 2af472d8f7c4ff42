* kahvi-rail output divider
* Unit resistor: rppd w=2u l=3.42u, 480 ohm (445 body + 2 x 17.5 contact), the trim LSB.
* Code 8 string: 84 units, 40.3 kOhm, 19.8 uA bleed at 0.8 V.
* Taps from the top: FC 17 units down (trip at 0.752 V), FB 21 (0.800 V), FO 23 (0.826 V).
.subckt div OUT VSS FC FB FO TRIM3 TRIM2 TRIM1 TRIM0

* top section, OUT to FC, 17 units
xr1 OUT n1 VSS rppd w=2u l=3.42u b=0 m=1
xr2 n1 n2 VSS rppd w=2u l=3.42u b=0 m=1
xr3 n2 n3 VSS rppd w=2u l=3.42u b=0 m=1
xr4 n3 n4 VSS rppd w=2u l=3.42u b=0 m=1
xr5 n4 n5 VSS rppd w=2u l=3.42u b=0 m=1
xr6 n5 n6 VSS rppd w=2u l=3.42u b=0 m=1
xr7 n6 n7 VSS rppd w=2u l=3.42u b=0 m=1
xr8 n7 n8 VSS rppd w=2u l=3.42u b=0 m=1
xr9 n8 n9 VSS rppd w=2u l=3.42u b=0 m=1
xr10 n9 n10 VSS rppd w=2u l=3.42u b=0 m=1
xr11 n10 n11 VSS rppd w=2u l=3.42u b=0 m=1
xr12 n11 n12 VSS rppd w=2u l=3.42u b=0 m=1
xr13 n12 n13 VSS rppd w=2u l=3.42u b=0 m=1
xr14 n13 n14 VSS rppd w=2u l=3.42u b=0 m=1
xr15 n14 n15 VSS rppd w=2u l=3.42u b=0 m=1
xr16 n15 n16 VSS rppd w=2u l=3.42u b=0 m=1
xr17 n16 FC VSS rppd w=2u l=3.42u b=0 m=1

* FC to FB, 4 units
xr18 FC n18 VSS rppd w=2u l=3.42u b=0 m=1
xr19 n18 n19 VSS rppd w=2u l=3.42u b=0 m=1
xr20 n19 n20 VSS rppd w=2u l=3.42u b=0 m=1
xr21 n20 FB VSS rppd w=2u l=3.42u b=0 m=1

* FB to FO, 2 units
xr22 FB n22 VSS rppd w=2u l=3.42u b=0 m=1
xr23 n22 FO VSS rppd w=2u l=3.42u b=0 m=1

* FO to the trim segments, 54 units
xr24 FO n24 VSS rppd w=2u l=3.42u b=0 m=1
xr25 n24 n25 VSS rppd w=2u l=3.42u b=0 m=1
xr26 n25 n26 VSS rppd w=2u l=3.42u b=0 m=1
xr27 n26 n27 VSS rppd w=2u l=3.42u b=0 m=1
xr28 n27 n28 VSS rppd w=2u l=3.42u b=0 m=1
xr29 n28 n29 VSS rppd w=2u l=3.42u b=0 m=1
xr30 n29 n30 VSS rppd w=2u l=3.42u b=0 m=1
xr31 n30 n31 VSS rppd w=2u l=3.42u b=0 m=1
xr32 n31 n32 VSS rppd w=2u l=3.42u b=0 m=1
xr33 n32 n33 VSS rppd w=2u l=3.42u b=0 m=1
xr34 n33 n34 VSS rppd w=2u l=3.42u b=0 m=1
xr35 n34 n35 VSS rppd w=2u l=3.42u b=0 m=1
xr36 n35 n36 VSS rppd w=2u l=3.42u b=0 m=1
xr37 n36 n37 VSS rppd w=2u l=3.42u b=0 m=1
xr38 n37 n38 VSS rppd w=2u l=3.42u b=0 m=1
xr39 n38 n39 VSS rppd w=2u l=3.42u b=0 m=1
xr40 n39 n40 VSS rppd w=2u l=3.42u b=0 m=1
xr41 n40 n41 VSS rppd w=2u l=3.42u b=0 m=1
xr42 n41 n42 VSS rppd w=2u l=3.42u b=0 m=1
xr43 n42 n43 VSS rppd w=2u l=3.42u b=0 m=1
xr44 n43 n44 VSS rppd w=2u l=3.42u b=0 m=1
xr45 n44 n45 VSS rppd w=2u l=3.42u b=0 m=1
xr46 n45 n46 VSS rppd w=2u l=3.42u b=0 m=1
xr47 n46 n47 VSS rppd w=2u l=3.42u b=0 m=1
xr48 n47 n48 VSS rppd w=2u l=3.42u b=0 m=1
xr49 n48 n49 VSS rppd w=2u l=3.42u b=0 m=1
xr50 n49 n50 VSS rppd w=2u l=3.42u b=0 m=1
xr51 n50 n51 VSS rppd w=2u l=3.42u b=0 m=1
xr52 n51 n52 VSS rppd w=2u l=3.42u b=0 m=1
xr53 n52 n53 VSS rppd w=2u l=3.42u b=0 m=1
xr54 n53 n54 VSS rppd w=2u l=3.42u b=0 m=1
xr55 n54 n55 VSS rppd w=2u l=3.42u b=0 m=1
xr56 n55 n56 VSS rppd w=2u l=3.42u b=0 m=1
xr57 n56 n57 VSS rppd w=2u l=3.42u b=0 m=1
xr58 n57 n58 VSS rppd w=2u l=3.42u b=0 m=1
xr59 n58 n59 VSS rppd w=2u l=3.42u b=0 m=1
xr60 n59 n60 VSS rppd w=2u l=3.42u b=0 m=1
xr61 n60 n61 VSS rppd w=2u l=3.42u b=0 m=1
xr62 n61 n62 VSS rppd w=2u l=3.42u b=0 m=1
xr63 n62 n63 VSS rppd w=2u l=3.42u b=0 m=1
xr64 n63 n64 VSS rppd w=2u l=3.42u b=0 m=1
xr65 n64 n65 VSS rppd w=2u l=3.42u b=0 m=1
xr66 n65 n66 VSS rppd w=2u l=3.42u b=0 m=1
xr67 n66 n67 VSS rppd w=2u l=3.42u b=0 m=1
xr68 n67 n68 VSS rppd w=2u l=3.42u b=0 m=1
xr69 n68 n69 VSS rppd w=2u l=3.42u b=0 m=1
xr70 n69 n70 VSS rppd w=2u l=3.42u b=0 m=1
xr71 n70 n71 VSS rppd w=2u l=3.42u b=0 m=1
xr72 n71 n72 VSS rppd w=2u l=3.42u b=0 m=1
xr73 n72 n73 VSS rppd w=2u l=3.42u b=0 m=1
xr74 n73 n74 VSS rppd w=2u l=3.42u b=0 m=1
xr75 n74 n75 VSS rppd w=2u l=3.42u b=0 m=1
xr76 n75 n76 VSS rppd w=2u l=3.42u b=0 m=1
xr77 n76 t3 VSS rppd w=2u l=3.42u b=0 m=1

* trim segments, 8/4/2/1 units, each shorted by an NMOS at VSS while its bit is high
xr78 t3 n78 VSS rppd w=2u l=3.42u b=0 m=1
xr79 n78 n79 VSS rppd w=2u l=3.42u b=0 m=1
xr80 n79 n80 VSS rppd w=2u l=3.42u b=0 m=1
xr81 n80 n81 VSS rppd w=2u l=3.42u b=0 m=1
xr82 n81 n82 VSS rppd w=2u l=3.42u b=0 m=1
xr83 n82 n83 VSS rppd w=2u l=3.42u b=0 m=1
xr84 n83 n84 VSS rppd w=2u l=3.42u b=0 m=1
xr85 n84 t2 VSS rppd w=2u l=3.42u b=0 m=1
xr86 t2 n86 VSS rppd w=2u l=3.42u b=0 m=1
xr87 n86 n87 VSS rppd w=2u l=3.42u b=0 m=1
xr88 n87 n88 VSS rppd w=2u l=3.42u b=0 m=1
xr89 n88 t1 VSS rppd w=2u l=3.42u b=0 m=1
xr90 t1 n90 VSS rppd w=2u l=3.42u b=0 m=1
xr91 n90 t0 VSS rppd w=2u l=3.42u b=0 m=1
xr92 t0 VSS VSS rppd w=2u l=3.42u b=0 m=1

* switches: all 20/0.13, 36 ohm at 1.08 V, under a tenth of the LSB, so the steps stay even
xs3 t3 TRIM3 t2 VSS sg13_lv_nmos w=20u l=0.13u ng=2
xs2 t2 TRIM2 t1 VSS sg13_lv_nmos w=20u l=0.13u ng=2
xs1 t1 TRIM1 t0 VSS sg13_lv_nmos w=20u l=0.13u ng=2
xs0 t0 TRIM0 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2

* speed-up capacitors from OUT, ratioed to the taps so FC and FO follow OUT flat; the bottom
* side of each is the comparator's lead capacitor (1.2 pF on FC, 0.6 pF on FO) plus about
* 50 fF of input gates
xcfc OUT FC cap_cmim w=55u l=55u
xcfo OUT FO cap_cmim w=33.9u l=33.9u
.ends div
