* th pedestal: held minus tracked value at the hold edge, at nine inputs from 0.2 to 1.0 V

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
vclk clk vss pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
xdut in clk out vdd vss th

* reltol 1e-4 reads the pedestal within 3 uV of 1e-5 at tt_27 (doc/th.md)
.options reltol=1e-4 vntol=1e-9
.options method=gear

.control
echo "input_v pedestal_mv" > pedestal_table.txt
let worst = 0
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vlevel dc = $level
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
