* csa open-loop gain from in to amp

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 500f
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* DC FEEDBACK ONLY
* The inductor must be large. Below the reset corner the reset loop holds v(in) small, and the drive
* that leaked through a 1 GH inductor into amp made the 10 Hz gain read 0.6 dB high.
lopen amp fb 1T
copen fb drive 1
vdrive drive 0 dc 0 ac 1

.control
ac dec 20 1 10g
let gain_db = db(v(amp)/v(in))
meas ac dc_gain_db find gain_db at=10
meas ac gain_100hz_db find gain_db at=100
meas ac ugf_hz when gain_db=0 fall=1
.endc

.end
