* kahvi-rail output error over load, code 8
.include ../circuit/kahvi_rail.spice

* regulator, code 8
xdut vdd 0 vref ibias en t3 t0 t0 t0 out kahvi_rail

* supply ramped up in 10 us, the reference following it to 0.6 V as an on-chip one would;
* bias and pins through source impedances
vsup vdd 0 pwl(0 0 10u {vdd})
vr vrs 0 pwl(0 0 {10u * 0.6 / vdd} 0.6)
rr vrs vref 1k
cr vref 0 1p
ib 0 ibias 1u
rib ibias 0 100meg
ren vdd en 1k
rt3 vdd t3 1k
rt0 t0 0 1k

* load: NMOS mirror 1:10 stepped through 0, 0.5, 1, 2, 3 and 4 mA after the start-up has
* settled, 1 us edges so that the slow loop alone follows
iref vdd lref pwl(0 0 40u 0 41u 50u 45u 50u 46u 100u 50u 100u 51u 200u 55u 200u
+ 56u 300u 60u 300u 61u 400u 65u 400u)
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
save v(out) v(xdut.xcore.ea_out) i(vload)
set wstart = ( 38.5u 43.5u 48.5u 53.5u 58.5u 63.5u )
set wend = ( 40u 45u 50u 55u 60u 65u )
set nominal = ( 0 0.5m 1m 2m 3m 4m )
let errmax = 0
let eamin = 10

* run plateau by plateau, and stop at the first one where OUT does not settle
stop when time > 40u
tran 1n 65u 0 10n
foreach w 1 2 3 4 5 6
  if $w > 1
    delete all
    if $w < 6
      stop when time > $wend[$w]
    end
    resume
  end
  let tend = time[length(time) - 1]
  if tend < $wend[$w] * 0.999
    echo "Error: dc bench, the transient stopped at $&tend s"
    quit 1
  end

  * judge the last 1.5 us of the plateau
  let vhi = -1
  let vlo = -1
  let ealo = -1
  let il = -1
  meas tran vhi max v(out) from=$wstart[$w] to=$wend[$w] > /dev/null
  meas tran vlo min v(out) from=$wstart[$w] to=$wend[$w] > /dev/null
  meas tran ealo min v(xdut.xcore.ea_out) from=$wstart[$w] to=$wend[$w] > /dev/null
  meas tran il avg i(vload) from=$wstart[$w] to=$wend[$w] > /dev/null
  if (vhi = -1) or (vlo = -1) or (ealo = -1) or (il = -1)
    echo "Error: dc bench, a measure found nothing in window $w"
    quit 1
  end

  * check OUT is steady on the plateau and the load reached it
  let inom = $nominal[$w]
  let swing_mv = (vhi - vlo) * 1000
  if swing_mv > 4
    echo "Error: dc bench, OUT swings $&swing_mv mV peak to peak at $&inom A load, so it has not settled"
    quit 1
  end
  if abs(il - inom) > 0.2 * inom + 20u
    echo "Error: dc bench, load is $&il A in window $w, expected $&inom A"
    quit 1
  end

  * keep the worst error and the lowest EA_OUT
  let e1 = abs(vhi - 0.8) / 0.8 * 100
  let e2 = abs(vlo - 0.8) / 0.8 * 100
  if e1 > errmax
    let errmax = e1
  end
  if e2 > errmax
    let errmax = e2
  end
  if ealo < eamin
    let eamin = ealo
  end
end
echo "vout_err_pct = $&errmax"
echo "ea_out_min_v = $&eamin"
.endc
.end
