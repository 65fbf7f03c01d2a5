* csa equivalent noise charge behind a CR-RC shaper at the specification's peaking time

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
* 10 nA for 10 ns (trapezoid area) is 0.1 fC, small enough to read the small-signal gain.
iq 0 in dc 0 ac 1 pulse(0 10n 50n 1n 1n 9n 1)

* CR-RC SHAPER
eshape_in shape_in 0 out 0 1
chp shape_in hp 1p
rhp hp 0 {peaking/1p} noisy=0
eshape_mid shape_mid 0 hp 0 1
rlp shape_mid shaped {peaking/1p} noisy=0
clp shaped 0 1p
.csparam peaking={peaking}

* TAIL CURRENT COPIES
* Kit nfets outside the cell copy mkt and msta over mstb at the cell's vbk, ks and st, because
* instance names are renumbered on the layout netlist. Their sources stay at 0 V through the cell's
* analyses, which keeps the copies out of the cell's operating point, and take the cell's node
* voltages for one last operating point. Under mismatch each copy draws a sample of its own, so it
* reads a neighbouring device, not mkt or msta.
vkgate kgate vss 0
vkdrain kdrain vss 0
vkread kdrain kcopy 0
xkcopy kcopy kgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
vsdrain sdrain vss 0
vsread sdrain scopy 0
xscopy_top scopy kgate scopy_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
xscopy_bottom scopy_mid kgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1

.control
echo "peaking_s $&peaking" > shaper.txt

* TAIL BIAS
op
.include rest.inc
let gate_v = v(xdut.vbk)
let reset_drain_v = v(xdut.ks)
let servo_drain_v = v(xdut.st)
set gate = "$&gate_v"
set reset_drain = "$&reset_drain_v"
set servo_drain = "$&servo_drain_v"

* OUTPUT NOISE
noise v(shaped) iq dec 50 10 1g
let noise_v = onoise_total
echo "shaped_volts $&noise_v" > noise_integral.txt
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum

* TRANSFER FROM IQ
let transfer_sq = (onoise_spectrum/inoise_spectrum)^2
wrdata enc_transfer.txt transfer_sq

* UNSHAPED AT OUT
* enc.py weights this with the CR-RC of also_sized.noise and compares with the shaped integral.
noise v(out) iq dec 50 10 1g
setplot noise3
wrdata noise_out_spectrum.txt onoise_spectrum

* PEAK PER ELECTRON
* Sampled every 1 ns, so element 49 is the baseline just before the pulse starts at 50 ns. The shaper
* peaks one peaking time after the charge, so the run lasts 2.5 of them.
let stop = 2.5*peaking
tran 1n $&stop 0 5n
linearize v(shaped)
let electrons = 0.1e-15/echarge
let volts_per_e = (v(shaped)[49] - vecmin(v(shaped)))/electrons
let last = length(v(shaped)) - 1
if v(shaped)[last] - vecmin(v(shaped)) < 0.1*(v(shaped)[49] - vecmin(v(shaped)))
  echo "Error: the shaper is still at its peak at the end of the run"
end
echo "volts_per_electron $&volts_per_e" > enc_gain.txt

* FIGURES
let enc_e = noise2.noise_v/volts_per_e
let mv_per_ke = volts_per_e*1e6
let shaped_noise_uv = noise2.noise_v*1e6
echo "enc_e = $&enc_e"
echo "mv_per_ke = $&mv_per_ke"
echo "shaped_noise_uv = $&shaped_noise_uv"

* TAIL CURRENTS
alter vkgate dc = $gate
alter vkdrain dc = $reset_drain
alter vsdrain dc = $servo_drain
op
let reset_tail = vkread#branch
let servo_tail = vsread#branch
echo "reset_tail_amps $&reset_tail" > enc_currents.txt
echo "servo_tail_amps $&servo_tail" >> enc_currents.txt
.endc

.end
