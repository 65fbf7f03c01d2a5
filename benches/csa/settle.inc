* SETTLE TIMES
* Include inside .control, once time, v(amp), v(vref) and idd are set. Each time is the last
* moment the trace lies outside its band, interpolated between the samples on either side. A trace
* still outside at the end reads as the run length, one never outside as 0.
let count = length(time)
let last = count - 1
let index = vector(count)
let stop = time[last]

let amp_error = abs(v(amp) - v(vref))
let amp_out = amp_error gt 0.01
let k = vecmax(amp_out*index)
let amp_settle = -1
if length(amp_out) > 0
  let amp_settle = 0
  if amp_out[k] > 0
    let amp_settle = stop
    if k < last
      let k1 = k + 1
      let amp_settle = time[k] + (time[k1] - time[k])*(amp_error[k] - 0.01)/(amp_error[k] - amp_error[k1])
    end
  end
end

let idd_final = idd[last]
let idd_band = 0.05*abs(idd_final)
let idd_error = abs(idd - idd_final)
let idd_out = idd_error gt idd_band
let k = vecmax(idd_out*index)
let idd_settle = -1
if length(idd_out) > 0
  let idd_settle = 0
  if idd_out[k] > 0
    let idd_settle = stop
    if k < last
      let k1 = k + 1
      let idd_settle = time[k] + (time[k1] - time[k])*(idd_error[k] - idd_band)/(idd_error[k] - idd_error[k1])
    end
  end
end

let amp_settle_ms = amp_settle*1e3
let idd_settle_ms = idd_settle*1e3
let run_ms = stop*1e3
* A missing trace leaves its time at -1, and the run ends on an error line instead of a figure.
if amp_settle >= 0 and idd_settle >= 0
  echo "amp_settle_ms = $&amp_settle_ms"
  echo "idd_settle_ms = $&idd_settle_ms"
  echo "run_ms = $&run_ms"
else
  echo "Error: no settle times, as v(amp), v(vref) or idd is missing"
end
