* th droop over a 10 us hold, with the input moved after the hold edge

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
vin in 0 pwl(0 0.2 3.1u 0.2 4.1u 0.2)
vclk clk 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
xdut in clk out vdd vss th

* MOVES
* The input holds its level through the hold edge, then moves in 1 us, the shaper's peaking time.
.options method=gear

.control
echo "held_v moved_to_v droop_mv" > droop_table.txt
let worst = 0
foreach held 0.2 0.6 1.0
  foreach target 0.2 1.0
    alter @vin[pwl] = [ 0 $held 3.1u $held 4.1u $target ]
    tran 0.1n 13.2u 0 2n
    meas tran start find v(out) at=3.2u
    meas tran finish find v(out) at=13.2u
    let change = (finish - start)*1e3
    echo "$held $target $&change" >> droop_table.txt
    if abs(change) > worst
      let worst = abs(change)
    end
  end
end
let droop_mv = worst
echo "droop_mv = $&droop_mv"
.endc

.end
