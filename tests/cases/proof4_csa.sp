* behavioural csa of 60 dB with one pole, for proof 4

.subckt csa in test amp fb out vref ibias vdd vss
* AMPLIFIER
eamp drive vref in vref -1000
rpole drive amp 1.5915meg  $ 100 kHz with cpole
cpole amp vref 1p
eout out 0 amp 0 1
rbias ibias vss 1meg

* CAPACITORS
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xctest test in sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* RESET
* 4 TOhm from amp to in, so the loop probe leaves it closed as it does the cell's reset, and its
* corner (10 Hz with Cf) sits well below the 1 kHz from which margin.inc reads the plateau.
rreset amp in 4T
.ends

* MIM STAND-IN
* The kit's nominal density and width offset, so that the case runs without the kit.
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*(w + 0.15)*(l + 0.15)}
.ends
