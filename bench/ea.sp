* kahvi-rail error amplifier in the slow loop, reference stepped 50 mV

* slow loop at code 8: no comparator, sink or clamp
xbias vdd 0 en ibias pb enb bias
xea vdd 0 fb vrefs pb tail boost x ea_out ea
xsf vdd 0 ea_out gate pb en sf
xpass vdd 0 gate out tail ea_out iso icl pass
xdiv out 0 fc fb fo t3 t0 t0 t0 div
xcout out 0 cout

* comparator and clamp bias copies go to their mirrors near VSS
viso iso 0 0
vicl icl 0 0

* estimated wire loads, as on the regulator
cwgate gate 0 100f
cwout out 0 200f
cwea ea_out 0 20f
cwx x 0 10f
cwfb fb 0 20f
cwfc fc 0 20f
cwfo fo 0 20f

* supply ramp 0 to {vdd} in 10 us; bias and pins through source impedances
vsup vdd 0 pwl(0 0 10u {vdd})
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* reference: the soft start's 2 us rise from 10 us, then +50 mV from 40 to 60 us, through 1 kOhm
vr vrs 0 pwl(0 0 10u 0 10.5u 0.1327 11u 0.2361 11.5u 0.3166 12u 0.3793 13u 0.4661
+ 14u 0.5188 15u 0.5508 16u 0.5701 18u 0.5890 20u 0.5960 23u 0.5993 26u 0.5999 30u 0.6
+ 40u 0.6 40.01u 0.65 60u 0.65 60.01u 0.6 80u 0.6)
rr vrs vrefs 1k
cr vrefs 0 1p

* start-up boost from 10 us until the reference is within 3 %, 17 us
vb bsrc 0 pwl(0 0 10u {vdd} 17u {vdd} 17.01u 0)
rb bsrc boost 1k

* load: NMOS mirror 1:10 from a reference current
iref vdd lref dc 0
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

.options method=gear reltol=1e-4
.control
set num_threads=1
set loads = ( 0 400u )
set nominal = ( 0 4m )
set tag = ( noload load4ma )
set failed = 0
foreach run 1 2
  set at = $tag[$run]
  alter iref dc = $loads[$run]
  echo "ea bench: supply ramp and steps, load $at"
  save v(out) v(ea_out) v(vrefs) v(fb) i(vload) @n.xea.xoa.nsg13_lv_pmos[ids] @n.xea.xob.nsg13_lv_pmos[ids]
  tran 2n 80u uic
  let tend = time[length(time) - 1]
  if tend < 80u * 0.999
    echo "Error: ea bench, at $at the transient stopped at $&tend s"
    quit 1
  end

  * check the idle state before the steps: in regulation, settled, load as set
  let inom = $nominal[$run]
  let idle = -1
  let drift = -1
  let iload = -1
  meas tran idle avg v(out) from=38u to=40u > /dev/null
  meas tran drift pp v(out) from=36u to=40u > /dev/null
  meas tran iload avg i(vload) from=38u to=40u > /dev/null
  if (idle = -1) or (drift = -1) or (iload = -1)
    echo "Error: ea bench, at $at the idle state could not be measured"
    quit 1
  end
  if (abs(idle - 0.8) > 0.04) or (drift > 2m)
    echo "Error: ea bench, at $at OUT is $&idle V with $&drift V of drift before the steps, not regulating"
    set failed = 1
  end
  if abs(iload - inom) > 0.1 * inom + 20u
    echo "Error: ea bench, at $at the load is $&iload A, expected $&inom A"
    set failed = 1
  end

  * boosted tail current: the two rectifier outputs
  let boost = @n.xea.xoa.nsg13_lv_pmos[ids] + @n.xea.xob.nsg13_lv_pmos[ids]
  if length(boost) < length(time)
    echo "Error: ea bench, the boost current was not saved"
    quit 1
  end

  * landing after each step: last time outside 1 % of the final value
  set edges = ( 40u 60u )
  set ends = ( 60u 80u )
  set dir = ( up down )
  foreach k 1 2
    let t1 = $edges[$k]
    let t2 = $ends[$k]
    let win = (time ge t1) and (time lt t2)
    let tail = (time ge t2 - 2u) and (time lt t2)
    let boost_ua = vecmax(boost * win) * 1e6
    let settle_out = 0
    let settle_ea = 0
    foreach node out ea_out
      let final = mean(v($node) * tail) / mean(tail)
      let dev = abs(v($node) - final)
      let flat = vecmax(dev * tail)
      if flat > 0.005 * abs(final)
        echo "Error: ea bench, at $at $node has not settled 2 us before the end of the $dir[$k] step"
        set failed = 1
      end
      let out_band = (dev gt 0.01 * abs(final)) and win
      let last = vecmax(time * out_band)
      if last > 0
        let settle = (last - t1) * 1e6
      else
        let settle = 0
      end
      if $node = out
        let settle_out = settle
      else
        let settle_ea = settle
      end
    end
    set suffix = "$dir[$k]_$at"
    echo "boost_peak_ua_$suffix = $&boost_ua"
    echo "ea_settle_us_$suffix = $&settle_ea"
    echo "out_settle_us_$suffix = $&settle_out"
  end
  destroy all
end
if $failed = 1
  quit 1
end
.endc
.end
