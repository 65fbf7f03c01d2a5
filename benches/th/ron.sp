* th switch resistance while tracking, at nine inputs from 0.2 to 1.0 V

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
vclk clk vss pulse(0 {vdd} 1u 100p 100p 10u 20u)
xdut in clk out vdd vss th

* TEST CURRENT
* 50 uA out of the held node once the cell tracks, so that Ron is the input-to-output drop.
iout out vss pwl(0 0 1.5u 0 1.6u 50u)

* reltol 1e-4 reads Ron within 0.5 ohm of 1e-5 at tt_27 (doc/th.md)
.options reltol=1e-4 vntol=1e-9
.options method=gear

.control
echo "input_v ron_ohm" > ron_table.txt
let ron_min = 1e12
let ron_max = 0
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vlevel dc = $level
  tran 0.1n 3u 0 2n
  meas tran vout_end find v(out) at=2.9u
  let ron = -vout_end/50e-6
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
