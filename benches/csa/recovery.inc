* RECOVERY TIMES
* Include inside .control after a supply step at 10 us, once idd is set and $idd_new holds the rest
* current at the new supply. Each time runs from the step to the first sample back in its band for
* good. A trace still out at the end reads as the run length after the step, one never out as 0.
let count = length(time)
let last = count - 1
let index = vector(count)
let amp_out = abs(v(amp) - v(vref)) gt 0.01
let idd_out = abs(idd - $idd_new) gt 0.05*$idd_new

let k = vecmax(amp_out*index)
let amp_back = 0
if amp_out[k] > 0
  let amp_back = time[last] - 10u
  if k < last
    let amp_back = time[k + 1] - 10u
  end
end

let k = vecmax(idd_out*index)
let idd_back = 0
if idd_out[k] > 0
  let idd_back = time[last] - 10u
  if k < last
    let idd_back = time[k + 1] - 10u
  end
end
