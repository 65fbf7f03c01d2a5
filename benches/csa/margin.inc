* MARGINS
* Include inside .control, once loop_db and loop_deg are set.
* At DC the reset closes a loop of its own, so the crossover is the falling one above 1 kHz.
meas ac crossover_hz when loop_db=0 fall=1 from=1k
if crossover_hz > 0
  meas ac plateau_db max loop_db from=1k to=$&crossover_hz
  let near_top = plateau_db - 0.1
  meas ac near_top_hz when loop_db=$&near_top cross=1 from=1k
  meas ac near_top_deg find loop_deg at=$&near_top_hz
  meas ac crossover_deg find loop_deg at=$&crossover_hz

  * Distance of T from -1 at the crossover, with the phase wrapped into (-180, 180].
  let wrapped = crossover_deg - 360*nint(crossover_deg/360)
  let pm_deg = 180 - abs(wrapped)
end

* NO CROSSOVER
* Without a crossover, echo would print an empty pm_deg, so the run ends on an error line instead.
if pm_deg >= 0
  echo "pm_deg = $&pm_deg"
else
  echo "Error: no phase margin, as loop_db has no falling 0 dB crossing above 1 kHz or loop_deg is missing"
end
