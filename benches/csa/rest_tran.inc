* REST POINT GUARD OF A TRANSIENT
* Include inside .control after a tran that starts from the operating point: its first sample must be
* the rest point, with amp within 50 mV of vref, or the run ends on an error line (design review X5).
let rest_offset_mv = 1e9
let rest_offset_mv = (v(amp)[0] - v(vref)[0])*1e3
if abs(rest_offset_mv) > 50
  echo "Error: the transient starts with amp $&rest_offset_mv mV from vref, not at the rest point"
end
