* csa open-loop gain from in to amp

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* DRIVE AT THE INPUT
* The 1 F capacitor passes no DC, so the reset still sets the operating point, while the ideal source
* holds in for signals and takes the current that Cf and the reset return. The gain is then amp over in
* with nothing else driving the cell's inner nodes, where a drive through Cf left in at the reset's
* residue of about -120 dB and let a few aF onto the nfet input gate set the reading.
cdrive in drive 1
vdrive drive 0 dc 0 ac 1

.control
op
.include rest.inc
ac dec 20 0.1 10g
let gain_db = db(v(amp)/v(in))
meas ac dc_gain_db find gain_db at=10
meas ac gain_1hz_db find gain_db at=1
meas ac gain_100hz_db find gain_db at=100
meas ac gain_1khz_db find gain_db at=1k
meas ac ugf_hz when gain_db=0 fall=1
.endc

.end
