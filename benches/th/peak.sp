* th sampling a CR-RC pulse at its peak, for peaks from 0.3 to 1.0 V on a 0.2 V baseline

* GROUND AT THE INPUT
* The kit's p-well to deep n-well diode (dpw) has 900e-12 ohm um2 in series, 45 pico-ohm for the
* pocket, which ngspice stamps as 2e10 S between the pocket and an inner node. A solution is good
* to a part in 1e16 of each node's voltage, so the current in that conductance is known to about
* 5 uA with the pocket at 1 V and to far less near 0 V. The pocket follows the input while the cell
* tracks, and with the ground at vss the runs stopped with "timestep too small" at inputs of 0.5 V
* and above (design review W6). Here ground is the input, so the pocket sits at 0 V while the cell
* tracks. Every voltage of the cell is the same as with the ground at vss.
vref in 0 0
bin in vss v = 0.2 + {amplitude}*(time > 1u ? (time - 1u)/1u*exp(1 - (time - 1u)/1u) : 0)
vdd vdd vss {vdd}
vclk clk vss pwl(0 0 0.5u 0 0.5001u {vdd} 2u {vdd} 2.0001u 0)
xdut in clk out vdd vss th
.param amplitude = 0.1

* The clock falls at 2 us, the pulse's peak, and the held value, v(out) less v(vss), is read 0.5 us
* later.
.options reltol=1e-4 vntol=1e-9
.options method=gear

.control
echo "peak_v held_minus_peak_mv" > peak_table.txt
let worst = 0
foreach amplitude 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alterparam amplitude = $amplitude
  reset
  tran 0.1n 2.5u 0 2n
  let held_v = v(out) - v(vss)
  meas tran held find held_v at=2.5u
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
