* csa supply step from the rest point: the largest step each way that the cell recovers from

vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

.control
* REST POINT
op
.include rest.inc
let supply = v(vdd)
let idd_rest = -i(vdd)*1e6
set supply = "$&supply"
echo "idd_rest_ua = $&idd_rest"

* Gear, because at long steps the trapezoidal rule alternates from one step to the next on the
* fast loop.
option method=gear
save i(vdd) v(vref) v(amp)

* LARGEST STEP EACH WAY
* A step of 10 ns at 10 us passes when amp is back within 10 mV of vref, and idd within 5 % of the
* rest point at the new supply, within the window and for the rest of a run ten windows long. The
* search tries 10 % of the supply first, then halves the ratio between the largest step passed and
* the smallest failed, from 0.1 mV, ten times. 100 us is about the return of a small pulse through
* the reset. 3 ms also holds the reset's return of the charge a 10 mV step puts on in, so a step
* that misses it is one left to the servo, which takes tens of ms as at power-up.
foreach window 100u 3m
  set label = within_100us
  if $window > 200u
    set label = within_3ms
  end
  foreach sign 1 -1
    set way = up
    if $sign < 0
      set way = down
    end
    let top = 0.1*$supply
    set top = "$&top"
    set passed = 0.1m
    set failed = $top
    set trial = $top
    set passed_amp = 0
    set passed_idd = 0
    repeat 11
      * REST AT THE NEW SUPPLY
      let level = $supply + $sign*$trial
      set level = "$&level"
      alter vdd dc = $level
      op
      let idd_new = -i(vdd)*1e6
      set idd_new = "$&idd_new"
      alter vdd dc = $supply

      * STEP
      let stop = 10u + 10*$window
      let tmax = $window/200
      alter @vdd[pwl] = [ 0 $supply 10u $supply 10.01u $level ]
      tran $&tmax $&stop 0 $&tmax

      let idd = -i(vdd)*1e6
      .include recovery.inc

      * NEXT TRIAL
      let ok = (amp_back le $window) and (idd_back le $window)
      if ok > 0
        set passed = $trial
        set passed_amp = "$&amp_back"
        set passed_idd = "$&idd_back"
      else
        set failed = $trial
      end
      destroy all
      if $passed ge $top
        break
      end
      let trial = sqrt($passed*$failed)
      set trial = "$&trial"
    end

    let step_mv = $passed*1e3
    let amp_us = $passed_amp*1e6
    let idd_us = $passed_idd*1e6
    echo "{$way}_mv_{$label} = $&step_mv"
    echo "{$way}_amp_us_{$label} = $&amp_us"
    echo "{$way}_idd_us_{$label} = $&idd_us"
  end
end

* LARGE STEP EACH WAY
* 10 % of the supply, run for 1 s to show the slow recovery and the state it ends in.
foreach sign 1 -1
  set way = up
  if $sign < 0
    set way = down
  end
  let level = $supply*(1 + 0.1*$sign)
  set level = "$&level"
  alter vdd dc = $level
  op
  let idd_new = -i(vdd)*1e6
  let amp_new = v(amp)
  set idd_new = "$&idd_new"
  set amp_new = "$&amp_new"
  alter vdd dc = $supply
  alter @vdd[pwl] = [ 0 $supply 10u $supply 10.01u $level ]
  tran 1m 1 0 20u

  let idd = -i(vdd)*1e6
  .include recovery.inc
  let amp_ms = amp_back*1e3
  let idd_ms = idd_back*1e3
  let idd_peak = vecmax(idd)
  let idd_end_pct = (idd[last] - $idd_new)/$idd_new*100
  let amp_end_mv = (v(amp)[last] - $amp_new)*1e3
  echo "{$way}_10pct_amp_ms = $&amp_ms"
  echo "{$way}_10pct_idd_ms = $&idd_ms"
  echo "{$way}_10pct_idd_peak_ua = $&idd_peak"
  echo "{$way}_10pct_idd_end_pct = $&idd_end_pct"
  echo "{$way}_10pct_amp_end_mv = $&amp_end_mv"
  destroy all
end
.endc

.end
