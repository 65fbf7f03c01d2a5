* csa charge response of both polarities up to the full scale, behind a CR-RC shaper at the specification's peaking time

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* TEST CHARGE
* The pulse is altered for each fraction of the full scale: Q / 10 ns for 10 ns (trapezoid area),
* starting at 50 ns.
iq 0 in dc 0 pulse(0 0 50n 1n 1n 9n 1)

* CR-RC SHAPER
eshape_in shape_in 0 out 0 1
chp shape_in hp 1p
rhp hp 0 {peaking/1p} noisy=0
eshape_mid shape_mid 0 hp 0 1
rlp shape_mid shaped {peaking/1p} noisy=0
clp shaped 0 1p
.csparam peaking={peaking}
.csparam qfull={qfull}

.control
echo "polarity fraction peak_mv" > inl_table.txt
let stop = 3*peaking
let full_scale_fc = qfull*1e15

* CHARGE SWEEP
* Positive charge drives amp, out and the shaper down, so each polarity's peak is signed to be positive.
* Sampled every 2 ns, so element 24 is the baseline at 48 ns.
foreach charge 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8 -0.9 -1.0
  let current = $charge*qfull/10e-9
  alter @iq[pulse] = [ 0 $&current 50n 1n 1n 9n 1 ]
  tran 2n $&stop 0 5n
.include rest_tran.inc
  linearize v(shaped) v(amp) v(out)
  let last = length(v(shaped)) - 1
  let down = (v(shaped)[24] - vecmin(v(shaped)))*1e3
  let up = (vecmax(v(shaped)) - v(shaped)[24])*1e3
  let magnitude = abs($charge)
  if $charge ge 0
    echo "pos $&magnitude $&down" >> inl_table.txt
  end
  if $charge le 0
    echo "neg $&magnitude $&up" >> inl_table.txt
  end

  * The peak must lie well inside the run, or the sweep reads a truncated pulse.
  let tail = abs(v(shaped)[last] - v(shaped)[24])*1e3
  if tail > 0.9*(down + up) and (down + up) > 0.01
    echo "Error: the shaper has not peaked by the end of the run at $charge of the full scale"
  end

  * FULL SCALE STEP AND RISE AT AMP
  if magnitude > 0.99
    if $charge > 0
      set wr_vecnames
      set wr_singlescale
      wrdata pulse_full_scale.txt v(amp) v(shaped)
    end
    let amp_step = vecmax(v(amp)) - v(amp)[24]
    let out_step = vecmax(v(out)) - v(out)[24]
    if $charge > 0
      let amp_step = vecmin(v(amp)) - v(amp)[24]
      let out_step = vecmin(v(out)) - v(out)[24]
    end
    let level_20 = v(amp)[24] + 0.2*amp_step
    let level_80 = v(amp)[24] + 0.8*amp_step
    meas tran t20 when v(amp)=$&level_20 cross=1 from=50n
    meas tran t80 when v(amp)=$&level_80 cross=1 from=50n
    let rise = (t80 - t20)*1e9
    let amp_mv = abs(amp_step)*1e3/full_scale_fc
    let out_mv = abs(out_step)*1e3/full_scale_fc
    if $charge > 0
      set rise_pos = "$&rise"
      set amp_pos = "$&amp_mv"
      set out_pos = "$&out_mv"
    else
      set rise_neg = "$&rise"
      set amp_neg = "$&amp_mv"
      set out_neg = "$&out_mv"
    end
  end
end

* FIGURES
* The charge gain is the mean of both polarities at full scale, the rise time the slower one.
let rise_ns = $rise_pos
if $rise_neg > $rise_pos
  let rise_ns = $rise_neg
end
let mv_per_fc_amp = ($amp_pos + $amp_neg)/2
let mv_per_fc_out = ($out_pos + $out_neg)/2
echo "rise_ns = $&rise_ns"
echo "mv_per_fc_amp = $&mv_per_fc_amp"
echo "mv_per_fc_out = $&mv_per_fc_out"
.endc

.end
