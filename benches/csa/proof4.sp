* csa charge gain from a step on the test pin, with the loop-gain plateau it is held against

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* TIAN PROBE
vinj fb amp dc 0 ac 0
iinj 0 amp dc 0 ac 0

* TEST STEP
* 25 mV on the 4 fF Ctest is 0.1 fC, a tenth of the full scale, where the gain is linear to 0.1 %.
vtest test 0 dc 0.6 pwl(0 0.6 1u 0.6 1.001u 0.625)

.control
op
.include rest.inc

* LOOP GAIN PLATEAU
alter vinj acmag = 1
ac dec 50 100 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 100 10g
let tv = -ac1.v(amp)/ac1.v(fb)
let ti = (1 + ac2.i(vinj))/(-ac2.i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
.include margin.inc

* STEP AT AMP
* The peak is read rather than extrapolated, because the reset's return builds up through its own
* filter, so the decay is far from exponential and has taken under 0.3 % by the peak, 0.5 us after the step.
tran 2n 4u 0 2n
.include rest_tran.inc
meas tran amp_rest find v(amp) at=1u
meas tran test_rest find v(test) at=1u
meas tran amp_peak min v(amp) from=1u to=4u
meas tran test_top find v(test) at=4u
let test_step_mv = (test_top - test_rest)*1e3
let amp_step_mv = (amp_peak - amp_rest)*1e3
echo "test_step_mv = $&test_step_mv"
echo "amp_step_mv = $&amp_step_mv"
.endc

.end
