* REST POINT GUARD
* Include inside .control right after an op. At DC the reset holds amp at vref, so an operating point
* with amp more than 50 mV away is not the cell's rest point, and the run ends on an error line
* instead of a figure read there (design review X5). Without amp or vref the offset keeps its
* 1e9 and the run ends the same way.
let rest_offset_mv = 1e9
let rest_offset_mv = (v(amp) - v(vref))*1e3
echo "rest_offset_mv = $&rest_offset_mv"
if abs(rest_offset_mv) > 50
  echo "Error: amp rests $&rest_offset_mv mV from vref, so this operating point is not the rest point"
end
