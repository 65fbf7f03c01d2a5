* th droop over a 10 us hold, with the input moved after the hold edge

* GROUND AT THE INPUT
* The kit's p-well to deep n-well diode (dpw) has 900e-12 ohm um2 in series, 45 pico-ohm for the
* pocket, which ngspice stamps as 2e10 S between the pocket and an inner node. A solution is good
* to a part in 1e16 of each node's voltage, so the current in that conductance is known to about
* 5 uA with the pocket at 1 V and to far less near 0 V. The pocket follows the input while the cell
* tracks, and with the ground at vss the runs stopped with "timestep too small" at inputs of 0.5 V
* and above (design review W6). Here ground is the input, so the pocket sits at 0 V while the cell
* tracks. Every voltage of the cell is the same as with the ground at vss.
vref in 0 0
vlevel in vss pwl(0 0.2 3.1u 0.2 4.1u 0.2)
vdd vdd vss {vdd}
vclk clk vss pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
xdut in clk out vdd vss th

* MOVES
* The input holds its level through the hold edge, then moves in 1 us, the shaper's peaking time.
.options reltol=1e-4 vntol=1e-9
.options method=gear

.control
echo "held_v moved_to_v droop_mv" > droop_table.txt
let worst = 0
foreach held 0.2 0.6 1.0
  foreach target 0.2 1.0
    alter @vlevel[pwl] = [ 0 $held 3.1u $held 4.1u $target ]
    tran 0.1n 13.2u 0 2n
    let held_v = v(out) - v(vss)
    meas tran start find held_v at=3.2u
    meas tran finish find held_v at=13.2u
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
