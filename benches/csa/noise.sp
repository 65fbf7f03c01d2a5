* csa equivalent noise charge behind a 1 us CR-RC shaper

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 500f
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* TEST CHARGE
* 10 nA for 10 ns (trapezoid area) is 0.1 fC, small enough to read the small-signal gain.
iq 0 in dc 0 ac 1 pulse(0 10n 50n 1n 1n 9n 1)

* CR-RC SHAPER
eshape_in shape_in 0 out 0 1
chp shape_in hp 1p
rhp hp 0 1meg noisy=0
eshape_mid shape_mid 0 hp 0 1
rlp shape_mid shaped 1meg noisy=0
clp shaped 0 1p

.control
* OUTPUT NOISE
noise v(shaped) iq dec 50 10 1g
let noise_v = onoise_total
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum

* PEAK PER ELECTRON
* Sampled every 1 ns, so element 49 is the baseline just before the pulse starts at 50 ns.
tran 1n 2.5u 0 5n
linearize v(shaped)
let electrons = 0.1e-15/echarge
let volts_per_e = (v(shaped)[49] - vecmin(v(shaped)))/electrons
echo "volts_per_electron $&volts_per_e" > enc_gain.txt

* FIGURES
let enc_e = noise2.noise_v/volts_per_e
let mv_per_ke = volts_per_e*1e6
let shaped_noise_uv = noise2.noise_v*1e6
echo "enc_e = $&enc_e"
echo "mv_per_ke = $&mv_per_ke"
echo "shaped_noise_uv = $&shaped_noise_uv"
.endc

.end
