* The held node's change as the input moves from 0.2 to 1.0 V in 1 us through one finger of the th
* switch held off, on the sized hold capacitor (22 um MIM), at tt 27 C: a second simulation of the
* sizer's droop through the input's move, with the pocket's diode left out so that the tolerances
* can be tight. LIBRARY is replaced with the kit's combined library by tests/test_size_th.py.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.lib LIBRARY tt
.temp 27
vs s 0 pwl(0 0.2 1u 0.2 2u 1.0)
vg g 0 0
vb b 0 0
xm d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xch d 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1
.ic v(d)=0.2
.options reltol=1e-6 vntol=1e-12 abstol=1e-18 chgtol=1e-20 method=gear
.control
tran 1n 3u 0 5n uic
meas tran before find v(d) at=0.9u
meas tran after find v(d) at=2.1u
let move = after - before
echo "move_v $&move"
.endc
.end
