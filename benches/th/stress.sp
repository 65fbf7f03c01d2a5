* th device stress over track, hold and both clock edges at inputs of 0.2 and 1.0 V

vdd vdd 0 {vdd}
vss vss 0 0

* LOADS ON THE IDEAL SOURCES
* The kit's deep n-well diode has 45 pico-ohm in series, whose rounding noise is microamperes on
* vdd's branch. ngspice holds a branch current to a part in 1e3 of itself, so a branch of
* microamperes fails with "timestep too small" (design review W6). These loads make the branches
* milliamperes, and the sources hold vdd and clk, so they move no voltage of the cell.
rvdd_load vdd 0 100
rclk_up clk vdd 200
rclk_down clk 0 200
vin in 0 0.2
vclk clk 0 pwl(0 0 1u 0 1.00005u {vdd} 3u {vdd} 3.00005u 0)
xdut in clk out vdd vss th

* The clock edges are 50 ps, the fastest the cell's own inverter can see, because the gate
* pull-down's cascode is stressed most by a fast hold edge.
.options method=gear

.control
set filetype=ascii
alter vin dc = 0.2
tran 0.1n 4u 0 2n
write stress_in02.raw
alter vin dc = 1.0
tran 0.1n 4u 0 2n
write stress_in10.raw
.endc

.end
