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

* load: NMOS mirror 1:10 from a reference current; the transient ramps it to 0.5 mA at 40 us
* and to 4 mA at 50 us, over 2 us each so that the slow loop alone follows
iref vdd lref dc 0 pwl(0 0 40u 0 42u 50u 50u 50u 52u 400u)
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

* operating-point hints, set from the state reached after the ramp at each load
.param gate_set=1 ea_set=0.6 x_set=0.1
.nodeset v(out)=0.8 v(xdut.vrefs)=0.6 v(xdut.ready)={vdd} v(xdut.readyb)=0 v(xdut.trip)=0
+ v(xdut.ovr)=0 v(xdut.gate)={gate_set} v(xdut.ea_out)={ea_set} v(xdut.x)={x_set}

.options method=gear reltol=1e-4
.control
set num_threads=1
set loads = ( 0 50u 400u )
set nominal = ( 0 0.5m 4m )
set label = ( "no load" "load 0.5m" "load 4m" )
set pmname = ( "pm_noload_deg" "pm_05ma_deg" "pm_4ma_deg" )
set fcname = ( "fc_noload_khz" "fc_05ma_khz" "fc_4ma_khz" )
set gmname = ( "gm_noload_db" "gm_05ma_db" "gm_4ma_db" )
set failed = 0

* start from a supply ramp and read the settled state at each load
set tfrom = ( 39u 49u 59u )
set tto = ( 40u 50u 60u )
save v(out) v(vdd) v(xdut.gate) v(xdut.ea_out) v(xdut.x) v(xdut.trip) v(xdut.ovr) i(vload) v(fbd) v(fbe) i(vprobe)
tran 1n 60u 0 10n
let tend = time[length(time) - 1]
if tend < 60u * 0.999
  echo "Error: loop bench, the transient from the supply ramp stopped at $&tend s"
  quit 1
end
let vh = v(vdd)[length(time) - 1] / 2
set ramp_out = ( )
set ramp_gate = ( )
set ramp_ea = ( )
set ramp_x = ( )
foreach run 1 2 3
  let t_out = -1
  let t_gate = -1
  let t_pp = -1
  let t_trip = -1
  let t_ovr = -1
  let t_ea = -1
  let t_x = -1
  meas tran t_ea avg v(xdut.ea_out) from=$tfrom[$run] to=$tto[$run] > /dev/null
  meas tran t_x avg v(xdut.x) from=$tfrom[$run] to=$tto[$run] > /dev/null
  meas tran t_out avg v(out) from=$tfrom[$run] to=$tto[$run] > /dev/null
  meas tran t_gate avg v(xdut.gate) from=$tfrom[$run] to=$tto[$run] > /dev/null
  meas tran t_pp pp v(out) from=$tfrom[$run] to=$tto[$run] > /dev/null
  meas tran t_trip max v(xdut.trip) from=$tfrom[$run] to=$tto[$run] > /dev/null
  meas tran t_ovr max v(xdut.ovr) from=$tfrom[$run] to=$tto[$run] > /dev/null
  if (t_out = -1) or (t_gate = -1) or (t_pp = -1) or (t_trip = -1) or (t_ovr = -1) or (t_ea = -1) or (t_x = -1)
    echo "Error: loop bench, the settled state at $label[$run] was not measured"
    quit 1
  end
  if (t_pp > 5m) or (t_trip > vh) or (t_ovr > vh)
    echo "Error: loop bench, at $label[$run] the regulator is not idle after the ramp (OUT $&t_out V, $&t_pp V peak to peak)"
    set failed = 1
  end
  set ramp_out = ( $ramp_out $&t_out )
  set ramp_gate = ( $ramp_gate $&t_gate )
  set ramp_ea = ( $ramp_ea $&t_ea )
  set ramp_x = ( $ramp_x $&t_x )
end
destroy all

foreach run 1 2 3
  set bad = 0
  set il = $loads[$run]
  set at = "$label[$run]"
  alterparam gate_set = $ramp_gate[$run]
  alterparam ea_set = $ramp_ea[$run]
  alterparam x_set = $ramp_x[$run]
  reset
  alter iref dc = $il

  * check the operating point: in regulation, fast path idle, load as set
  op
  let vsupply = v(vdd)
  let inom = $nominal[$run]

  * check the operating point against the state reached from the ramp
  let r_out = $ramp_out[$run]
  let r_gate = $ramp_gate[$run]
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
    ac dec 40 10 1g
    let tv = -v(fbd) / v(fbe)
    set vplot = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 40 10 1g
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
      echo "Error: loop bench, at $at the loop gain at 10 Hz is $&g0 dB at $&ph0 deg, so the opened loop is not negative feedback and has no margins"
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
      echo "Error: loop bench, no unity-gain crossing between 10 Hz and 1 GHz at $at"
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
