* csa: how far amp reaches for twice the full-scale charge of each sign, past both edges of the output window
* (0.275 to 0.925 V). At 179 to 308 mV/fC over the corners, twice the 1 fC full scale asks for more
* than the window on either side, so amp_top_v and amp_bottom_v show whether the second stage can
* carry amp to each edge. A current limit in the second stage must keep amp_top_v above 0.925 V
* (review row V8). No row reads them.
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
* Q / 10 ns for 10 ns from 50 ns, as in the tran bench; positive charge drives amp down.
iq 0 in dc 0 pulse(0 0 50n 1n 1n 9n 1)
.csparam qfull={qfull}
.control
* Negative charge drives amp up, positive down; each run lasts 4 us, past the reset's return to the window.
let current = -2*qfull/10e-9
alter @iq[pulse] = [ 0 $&current 50n 1n 1n 9n 1 ]
tran 2n 4u 0 5n
.include rest_tran.inc
let top = vecmax(v(amp))
echo "amp_top_v = $&top"
let current = 2*qfull/10e-9
alter @iq[pulse] = [ 0 $&current 50n 1n 1n 9n 1 ]
tran 2n 4u 0 5n
let bot = vecmin(v(amp))
echo "amp_bottom_v = $&bot"
.endc
.end
