* th device stress over track, hold and both clock edges at inputs of 0.2 and 1.0 V

* GROUND AT THE INPUT
* The kit's p-well to deep n-well diode (dpw) has 900e-12 ohm um2 in series, 45 pico-ohm for the
* pocket, which ngspice stamps as 2e10 S between the pocket and an inner node. A solution is good
* to a part in 1e16 of each node's voltage, so the current in that conductance is known to about
* 5 uA with the pocket at 1 V and to far less near 0 V. The pocket follows the input while the cell
* tracks, and with the ground at vss the runs stopped with "timestep too small" at inputs of 0.5 V
* and above (design review W6). Here ground is the input, so the pocket sits at 0 V while the cell
* tracks. Every voltage of the cell is the same as with the ground at vss.
vref in 0 0
vlevel in vss 0.2
vdd vdd vss {vdd}
* The clock edges are 50 ps, the fastest the cell's own inverter can see, because the gate
* pull-down's cascode is stressed most by a fast hold edge.
vclk clk vss pwl(0 0 1u 0 1.00005u {vdd} 3u {vdd} 3.00005u 0)
xdut in clk out vdd vss th

.options method=gear

.control
set filetype=ascii
alter vlevel dc = 0.2
tran 0.1n 4u 0 2n
write stress_in02.raw
alter vlevel dc = 1.0
tran 0.1n 4u 0 2n
write stress_in10.raw
.endc

.end
