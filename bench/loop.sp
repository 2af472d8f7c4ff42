* kahvi-rail loop gain at the ea input, Tian's probe
.include ../circuit/kahvi_rail.spice


* regulator, code 8, with FB split at the ea input: FBE is the ea input, FBD the divider tap
xdut vdd 0 vref ibias en t3 t0 t0 t0 out fbd fbe kahvi_rail_loop

* probe: series source from the divider tap to the ea input, shunt current into the tap
vprobe fbe fbd dc 0 ac 0
iprobe 0 fbd dc 0 ac 0

* supply, reference, bias and pins through source impedances; the transient ramps the supply
* up in 10 us, the reference following it to 0.6 V as an on-chip one would
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vr vrs 0 dc 0.6 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* load: NMOS mirror 1:10 from a reference current, present from power-up in each transient
* (one transient a load: the no-load loop takes tens of microseconds over a load edge)
.param iload=0
iref vdd lref dc 0 pwl(0 0 10u {iload})
xld lref lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo1 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo2 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo3 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo4 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo5 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo6 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo7 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo8 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo9 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
xlo10 lm lref 0 0 sg13_lv_nmos w=4u l=0.5u
vload out lm 0

* operating-point hints: every node below is seeded from the state reached after the ramp at
* the same load. With GATE, EA_OUT and X alone the solver fell to a dead state (OUT at 0) in
* some runs.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0 seed11=0
+ seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0 seed21=0
+ seed22=0 seed23=0 seed24=0 seed25=0 seed26=0 seed27=0 seed28=0 seed29=0 seed30=0 seed31=0
+ seed32=0 seed33=0 seed34=0 seed35=0 seed36=0 seed37=0 seed38=0 seed39=0 seed40=0 seed41=0
+ seed42=0 seed43=0 seed44=0 seed45=0 seed46=0 seed47=0 seed48=0 seed49=0 seed50=0 seed51=0
+ seed52=0 seed53=0
.nodeset v(out)=0.8 v(xdut.vrefs)={seed1} v(xdut.ready)={seed2} v(xdut.readyb)={seed3}
+ v(xdut.trip)={seed4} v(xdut.ovr)={seed5} v(xdut.gate)={seed6} v(xdut.ea_out)={seed7}
+ v(xdut.x)={seed8} v(xdut.tail)={seed9} v(xdut.iso)={seed10} v(xdut.icl)={seed11}
+ v(xdut.fc)={seed12} v(xdut.fo)={seed13} v(xdut.pb)={seed14} v(xdut.enb)={seed15}
+ v(xdut.xcmp.s1)={seed16} v(xdut.xcmp.a)={seed17} v(xdut.xcmp.x)={seed18}
+ v(xdut.xcmp.s2)={seed19} v(xdut.xcmp.u)={seed20} v(xdut.xcmp.r)={seed21}
+ v(xdut.xcmp.z)={seed22} v(xdut.xcmp.zb)={seed23} v(xdut.xcmp.n)={seed24}
+ v(xdut.xcmp.on)={seed25} v(xdut.xcmpo.s1)={seed26} v(xdut.xcmpo.a)={seed27}
+ v(xdut.xcmpo.x)={seed28} v(xdut.xcmpo.s2)={seed29} v(xdut.xcmpo.u)={seed30}
+ v(xdut.xcmpo.r)={seed31} v(xdut.xcmpo.z)={seed32} v(xdut.xcmpo.zb)={seed33}
+ v(xdut.xcmpo.n)={seed34} v(xdut.xcmpo.on)={seed35} v(xdut.xss.x)={seed36}
+ v(xdut.xss.d)={seed37} v(xdut.xss.y)={seed38} v(xdut.xss.n)={seed39} v(xdut.xss.t)={seed40}
+ v(xdut.xsc.g2)={seed41} v(xdut.xsc.r)={seed42} v(xdut.xsc.sd)={seed43} v(xdut.xsc.xd)={seed44}
+ v(xdut.xsc.tripb)={seed45} v(xdut.xsc.pu)={seed46} v(xdut.xsc.pd)={seed47}
+ v(xdut.xsc.cs)={seed48} v(xdut.xsc.ovrb)={seed49} v(xdut.xea.d1)={seed50}
+ v(xdut.xea.pbf)={seed51} v(xdut.xpass.gf)={seed52} v(xdut.xsf.pbf)={seed53}

* more Newton iterations for the seeded operating point: at slow_cold the default limits fell
* to a dead solution at 0.5 and 4 mA
.options method=gear reltol=1e-4 itl1=2000 itl2=2000
.control
set num_threads=1
set loads = ( 0 50u 400u )
set nominal = ( 0 0.5m 4m )
set label = ( "no load" "load 0.5m" "load 4m" )
set pmname = ( "pm_noload_deg" "pm_05ma_deg" "pm_4ma_deg" )
set fcname = ( "fc_noload_khz" "fc_05ma_khz" "fc_4ma_khz" )
set gmname = ( "gm_noload_db" "gm_05ma_db" "gm_4ma_db" )
set failed = 0

* nodes seeded for the operating point, in the order of the seed parameters
set seednodes = ( xdut.vrefs xdut.ready xdut.readyb xdut.trip xdut.ovr xdut.gate xdut.ea_out xdut.x xdut.tail xdut.iso xdut.icl xdut.fc xdut.fo xdut.pb xdut.enb xdut.xcmp.s1 xdut.xcmp.a xdut.xcmp.x xdut.xcmp.s2 xdut.xcmp.u xdut.xcmp.r xdut.xcmp.z xdut.xcmp.zb xdut.xcmp.n xdut.xcmp.on xdut.xcmpo.s1 xdut.xcmpo.a xdut.xcmpo.x xdut.xcmpo.s2 xdut.xcmpo.u xdut.xcmpo.r xdut.xcmpo.z xdut.xcmpo.zb xdut.xcmpo.n xdut.xcmpo.on xdut.xss.x xdut.xss.d xdut.xss.y xdut.xss.n xdut.xss.t xdut.xsc.g2 xdut.xsc.r xdut.xsc.sd xdut.xsc.xd xdut.xsc.tripb xdut.xsc.pu xdut.xsc.pd xdut.xsc.cs xdut.xsc.ovrb xdut.xea.d1 xdut.xea.pbf xdut.xpass.gf xdut.xsf.pbf )

* one run a load: a supply ramp with the load present, its settled state, then the operating
* point seeded with that state and the loop gain around it
foreach run 1 2 3
  set bad = 0
  set at = "$label[$run]"
  set il = $loads[$run]
  alterparam iload = $il
  reset
  save all
  tran 1n 45u 0 10n
  let tend = time[length(time) - 1]
  if tend < 45u * 0.999
    echo "Error: loop bench, the transient from the supply ramp at $at stopped at $&tend s"
    quit 1
  end
  let vh = v(vdd)[length(time) - 1] / 2
  let t_out = -1
  let t_gate = -1
  let t_pp = -1
  let t_trip = -1
  let t_ovr = -1
  meas tran t_out avg v(out) from=43u to=45u > /dev/null
  meas tran t_gate avg v(xdut.gate) from=43u to=45u > /dev/null
  meas tran t_pp pp v(out) from=43u to=45u > /dev/null
  meas tran t_trip max v(xdut.trip) from=43u to=45u > /dev/null
  meas tran t_ovr max v(xdut.ovr) from=43u to=45u > /dev/null
  if (t_out = -1) or (t_gate = -1) or (t_pp = -1) or (t_trip = -1) or (t_ovr = -1)
    echo "Error: loop bench, the settled state at $at was not measured"
    quit 1
  end
  if (t_pp > 5m) or (t_trip > vh) or (t_ovr > vh)
    echo "Error: loop bench, at $at the regulator is not idle after the ramp (OUT $&t_out V, $&t_pp V peak to peak)"
    set failed = 1
    set bad = 1
  end
  set r_out = "$&t_out"
  set r_gate = "$&t_gate"

  * seed every listed node with its settled value
  set nseed = 0
  foreach node $seednodes
    let nseedv = $nseed + 1
    set nseed = "$&nseedv"
    let seedv = -100
    meas tran seedv avg v($node) from=43u to=45u > /dev/null
    if seedv = -100
      echo "Error: loop bench, node $node was not measured at $at"
      quit 1
    end
    set sv = "$&seedv"
    alterparam seed$nseed = $sv
  end
  destroy all
  reset
  alter iref dc = $il

  * check the operating point: in regulation, fast path idle, load as set
  op
  let vsupply = v(vdd)
  let inom = $nominal[$run]

  * check the operating point against the state reached from the ramp
  let r_out = $r_out
  let r_gate = $r_gate
  let o_gate = v(xdut.gate)
  let o_out = v(out)
  if (abs(o_out - r_out) > 5m) or (abs(o_gate - r_gate) > 5m)
    echo "Error: loop bench, at $at the operating point (OUT $&o_out V, GATE $&o_gate V) differs from the state reached from the ramp (OUT $&r_out V, GATE $&r_gate V)"
    set failed = 1
    set bad = 1
  end
  let vout = v(out)
  let vtrip = v(xdut.trip)
  let vovr = v(xdut.ovr)
  let iload = i(vload)
  if abs(vout - 0.8) > 0.04
    echo "Error: loop bench, at $at OUT is $&vout V at the operating point, not regulating"
    set failed = 1
    set bad = 1
  end
  if (vtrip > vsupply / 2) or (vovr > vsupply / 2)
    echo "Error: loop bench, at $at the comparator or the clamp is tripped at the operating point"
    set failed = 1
    set bad = 1
  end
  if abs(iload - inom) > 0.1 * inom + 20u
    echo "Error: loop bench, at $at the load is $&iload A, expected $&inom A"
    set failed = 1
    set bad = 1
  end

  if $bad = 0

    * voltage injection, then current injection
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 40 0.01 1g
    let tv = -v(fbd) / v(fbe)
    set vplot = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 40 0.01 1g
    let tv = {$vplot}.tv
    let ti = (1 + i(vprobe)) / (-i(vprobe))

    * combine the two (Middlebrook's double injection, in Tian's form)
    let tl = (tv * ti - 1) / (tv + ti + 2)
    let gdb = db(tl)
    let ph = cph(tl) * 180 / pi
    let lf = log10(frequency)
    let n = length(gdb)

    * check the sign: the opened loop must be negative feedback, phase near 0 at the low end
    let ph0 = ph[0]
    let g0 = gdb[0]
    if abs(ph0) > 45
      echo "Error: loop bench, at $at the loop gain at 10 mHz is $&g0 dB at $&ph0 deg, so the opened loop is not negative feedback and has no margins"
      set failed = 1
      set bad = 1
    end

    * find every unity crossing, keeping the lowest margin and the highest crossing
    let ncross = 0
    let pmmin = 1e9
    let kc = 0
    let k = 1
    while k < n
      let g1 = gdb[k-1]
      let g2 = gdb[k]
      if ((g1 > 0) and (g2 <= 0)) or ((g1 <= 0) and (g2 > 0))
        let a = g1 / (g1 - g2)
        let fc = 10^(lf[k-1] + a * (lf[k] - lf[k-1]))
        let pmx = 180 + ph[k-1] + a * (ph[k] - ph[k-1])
        let pmx = pmx - 360 * floor((pmx + 180) / 360)
        if pmx < pmmin
          let pmmin = pmx
        end
        let ncross = ncross + 1
        let kc = k
      end
      let k = k + 1
    end

    * gain margin at the first phase crossing of 180 deg above the highest unity crossing
    let wph = ph - 360 * floor((ph + 180) / 360)
    let gm = 0
    let nphase = 0
    let k = kc + 1
    while (k < n) and (nphase = 0) and (ncross > 0)
      if abs(wph[k] - wph[k-1]) > 180
        let d1 = 180 - abs(wph[k-1])
        let d2 = 180 - abs(wph[k])
        let a = d1 / (d1 + d2)
        let gm = -(gdb[k-1] + a * (gdb[k] - gdb[k-1]))
        let nphase = 1
      end
      let k = k + 1
    end

    * report, or fail when the loop never crosses unity gain
    if ncross = 0
      echo "Error: loop bench, no unity-gain crossing between 10 mHz and 1 GHz at $at"
      set failed = 1
      set bad = 1
    end
    if $bad = 0
      let fck = fc / 1e3
      echo "$pmname[$run] = $&pmmin"
      echo "$fcname[$run] = $&fck"
      if nphase = 1
        echo "$gmname[$run] = $&gm"
      end
    end
  end
  destroy all
end
if $failed = 1
  quit 1
end
.endc
.end
