* th pedestal: held minus tracked value at the hold edge, at nine inputs from 0.2 to 1.0 V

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
vclk clk 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
xdut in clk out vdd vss th

.options method=gear

.control
echo "input_v pedestal_mv" > pedestal_table.txt
let worst = 0
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vin dc = $level
  tran 0.1n 3.5u 0 2n
  meas tran tracked find v(out) at=2.99u
  meas tran held find v(out) at=3.4u
  let step = (held - tracked)*1e3
  echo "$level $&step" >> pedestal_table.txt
  if abs(step) > worst
    let worst = abs(step)
  end
end
let pedestal_mv = worst
echo "pedestal_mv = $&pedestal_mv"
.endc

.end
