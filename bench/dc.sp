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

* load: NMOS mirror 1:10, present from the start and rising with the supply, one run a load.
* The no-load loop recovers from a load edge in tens of microseconds, so each load is held from
* power-up instead of stepped in one run.
.param iload=0
iref vdd lref pwl(0 0 10u {iload / 10})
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
set loads = ( 0 0.5m 2m 4m )
set errmax = 0
set eamin = 10

* run load by load; judge the last 2 us of each run
foreach load $loads
  alterparam iload = $load
  reset
  save v(out) v(xdut.xcore.ea_out) i(vload) v(xdut.xcore.trip) v(xdut.xcore.ovr)
  tran 1n 45u 0 5n
  let tend = time[length(time) - 1]
  if tend < 45u * 0.999
    echo "Error: dc bench, the transient at $load A stopped at $&tend s"
    quit 1
  end

  let vhi = -1
  let vlo = -1
  let ealo = -1
  let il = -1
  let trip_hi = -1
  let ovr_hi = -1
  meas tran vhi max v(out) from=43u to=45u > /dev/null
  meas tran vlo min v(out) from=43u to=45u > /dev/null
  meas tran ealo min v(xdut.xcore.ea_out) from=43u to=45u > /dev/null
  meas tran il avg i(vload) from=43u to=45u > /dev/null
  meas tran trip_hi max v(xdut.xcore.trip) from=43u to=45u > /dev/null
  meas tran ovr_hi max v(xdut.xcore.ovr) from=43u to=45u > /dev/null
  if (vhi = -1) or (vlo = -1) or (ealo = -1) or (il = -1) or (trip_hi = -1) or (ovr_hi = -1)
    echo "Error: dc bench, a measure found nothing at $load A"
    quit 1
  end

  * check OUT is steady, the fast path quiet and the load reached
  let inom = $load
  let swing_mv = (vhi - vlo) * 1000
  echo "dc: $load A, OUT $&vlo to $&vhi V, EA_OUT down to $&ealo V, load $&il A"
  if (swing_mv > 4) or (trip_hi > 0.3) or (ovr_hi > 0.3)
    echo "Error: dc bench, OUT swings $&swing_mv mV peak to peak at $load A (TRIP up to $&trip_hi V, OVR up to $&ovr_hi V), so it has not settled"
    quit 1
  end
  if abs(il - inom) > 0.2 * inom + 20u
    echo "Error: dc bench, load is $&il A, expected $load A"
    quit 1
  end

  * keep the worst error and the lowest EA_OUT; each run has a plot of its own, so they are kept
  * as variables
  let e1 = abs(vhi - 0.8) / 0.8 * 100
  let e2 = abs(vlo - 0.8) / 0.8 * 100
  if e1 > $errmax
    set errmax = "$&e1"
  end
  if e2 > $errmax
    set errmax = "$&e2"
  end
  if ealo < $eamin
    set eamin = "$&ealo"
  end
end
echo "vout_err_pct = $errmax"
echo "ea_out_min_v = $eamin"
.endc
.end
