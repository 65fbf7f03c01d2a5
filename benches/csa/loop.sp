* csa charge loop gain by double injection at the amp-fb joint

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 500f
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* TIAN PROBE
vinj fb amp dc 0 ac 0
iinj 0 amp dc 0 ac 0

.control
* VOLTAGE AND CURRENT INJECTION
alter vinj acmag = 1
ac dec 50 100 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 100 10g

* LOOP GAIN
let tv = -ac1.v(amp)/ac1.v(fb)
let ti = (1 + ac2.i(vinj))/(-ac2.i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* MARGINS
* At DC the reset closes a loop of its own, so the crossover is the falling one above 1 kHz.
meas ac crossover_hz when loop_db=0 fall=1 from=1k
meas ac plateau_db max loop_db from=1k to=$&crossover_hz
let near_top = plateau_db - 0.1
meas ac near_top_hz when loop_db=$&near_top cross=1 from=1k
meas ac near_top_deg find loop_deg at=$&near_top_hz
meas ac crossover_deg find loop_deg at=$&crossover_hz

* Distance of T from -1 at the crossover, with the phase wrapped into (-180, 180].
let wrapped = crossover_deg - 360*nint(crossover_deg/360)
let pm_deg = 180 - abs(wrapped)
echo "pm_deg = $&pm_deg"
.endc

.end
