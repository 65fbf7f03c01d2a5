* csa charge loop gain by double injection at the amp-fb joint

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* TIAN PROBE
vinj fb amp dc 0 ac 0
iinj 0 amp dc 0 ac 0

.control
op
.include rest.inc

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
set wr_vecnames
set wr_singlescale
wrdata loop_gain.txt loop_db loop_deg

.include margin.inc
.endc

.end
