* th sampling a CR-RC pulse at its peak, for peaks from 0.3 to 1.0 V on a 0.2 V baseline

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
bin in 0 v = 0.2 + {amplitude}*(time > 1u ? (time - 1u)/1u*exp(1 - (time - 1u)/1u) : 0)
vclk clk 0 pwl(0 0 0.5u 0 0.5001u {vdd} 2u {vdd} 2.0001u 0)
xdut in clk out vdd vss th
.param amplitude = 0.1

* The clock falls at 2 us, the pulse's peak, and the held value is read 0.5 us later.
.options method=gear

.control
echo "peak_v held_minus_peak_mv" > peak_table.txt
let worst = 0
foreach amplitude 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alterparam amplitude = $amplitude
  reset
  tran 0.1n 2.5u 0 2n
  meas tran held find v(out) at=2.5u
  let error = (held - 0.2 - $amplitude)*1e3
  echo "$amplitude $&error" >> peak_table.txt
  if abs(error) > worst
    let worst = abs(error)
  end
end
let peak_error_mv = worst
echo "peak_error_mv = $&peak_error_mv"
.endc

.end
