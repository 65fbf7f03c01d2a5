* csa power-up from a discharged cell: settle times of amp and the supply current

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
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
let idd_rest = -i(vdd)*1e6
let amp_rest = v(amp)
let x_rest = v(xdut.x)
let gni_rest = v(xdut.gni)
set idd_rest = "$&idd_rest"
set amp_rest = "$&amp_rest"
set x_rest = "$&x_rest"
set gni_rest = "$&gni_rest"

* POWER-UP
* uic starts every node at 0 V. The run is 6 s, long enough for the 2 s settle that sf_m40 showed
* with the old pfet filter on vbnf; the slowest corner now settles in about 0.3 s. The 20 us step
* resolves the ringing of amp near 1 kHz that the cold corners showed while vbnf was low; 2 ms steps
* read its settle 28 % early.
* Gear, because the trapezoidal rule alternates from step to step on the fast loop.
option method=gear
save i(vdd) v(vref) v(amp) v(in) v(xdut.x) v(xdut.gni) v(xdut.vcif) v(xdut.vcnf) v(xdut.vbnf) v(xdut.kd)
tran 1m 6 0 20u uic
let idd = -i(vdd)*1e6

.include settle.inc

* LAST TENTH OF THE RUN
* Span of each trace there; the offsets keep the earlier samples out of both maxima.
let tail = time ge 0.9*stop
let amp_tail_mv = (vecmax(v(amp)*tail - 10*(1 - tail)) + vecmax(-v(amp)*tail - 10*(1 - tail)))*1e3
let idd_tail_pct = (vecmax(idd*tail - 1e3*(1 - tail)) + vecmax(-idd*tail - 1e3*(1 - tail)))/abs(idd_final)*100
echo "amp_tail_mv = $&amp_tail_mv"
echo "idd_tail_pct = $&idd_tail_pct"

* FINAL STATE AGAINST THE REST POINT
let amp_final = v(amp)[last]
let x_final = v(xdut.x)[last]
let gni_final = v(xdut.gni)[last]
let idd_shift_pct = (idd_final - $idd_rest)/$idd_rest*100
let amp_shift_mv = (amp_final - $amp_rest)*1e3
let x_shift_mv = (x_final - $x_rest)*1e3
let gni_shift_mv = (gni_final - $gni_rest)*1e3
echo "idd_final_ua = $&idd_final"
echo "amp_final_v = $&amp_final"
echo "x_final_v = $&x_final"
echo "gni_final_v = $&gni_final"
echo "idd_rest_ua = $idd_rest"
echo "idd_shift_pct = $&idd_shift_pct"
echo "amp_shift_mv = $&amp_shift_mv"
echo "x_shift_mv = $&x_shift_mv"
echo "gni_shift_mv = $&gni_shift_mv"

* VERDICT
* settled: both bands reached before the last tenth. rest_state: the end is the DC point, within
* the same bands for amp and idd and 10 mV for x and gni.
let settled = (amp_settle lt 0.9*stop) and (idd_settle lt 0.9*stop)
let rest_state = (abs(amp_shift_mv) lt 10) and (abs(idd_shift_pct) lt 5) and (abs(x_shift_mv) lt 10) and (abs(gni_shift_mv) lt 10)
echo "settled = $&settled"
echo "rest_state = $&rest_state"

* SURGE
let idd_peak = vecmax(idd)
echo "idd_peak_ua = $&idd_peak"

* WAVEFORMS ON A 1 MS GRID
linearize idd v(amp) v(in) v(xdut.x) v(xdut.gni) v(xdut.vcif) v(xdut.vcnf) v(xdut.vbnf) v(xdut.kd)
wrdata startup_wave.txt idd v(amp) v(in) v(xdut.x) v(xdut.gni) v(xdut.vcif) v(xdut.vcnf) v(xdut.vbnf) v(xdut.kd)
.endc

.end
