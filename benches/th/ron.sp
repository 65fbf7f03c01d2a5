* th switch resistance while tracking, at nine inputs from 0.2 to 1.0 V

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
vclk clk 0 pulse(0 {vdd} 1u 100p 100p 10u 20u)
xdut in clk out vdd vss th

* TEST CURRENT
* 50 uA out of the held node once the cell tracks, so that Ron is the input-to-output drop.
iout out 0 pwl(0 0 1.5u 0 1.6u 50u)

.options reltol=1e-5 vntol=1e-9

.options method=gear

.control
echo "input_v ron_ohm" > ron_table.txt
let ron_min = 1e12
let ron_max = 0
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vin dc = $level
  tran 0.1n 3u 0 2n
  meas tran vin_end find v(in) at=2.9u
  meas tran vout_end find v(out) at=2.9u
  let ron = (vin_end - vout_end)/50e-6
  echo "$level $&ron" >> ron_table.txt
  if ron < ron_min
    let ron_min = ron
  end
  if ron > ron_max
    let ron_max = ron
  end
end
let ron_spread_pct = (ron_max - ron_min)/ron_min*100
echo "ron_min_ohm = $&ron_min"
echo "ron_max_ohm = $&ron_max"
echo "ron_spread_pct = $&ron_spread_pct"
.endc

.end
