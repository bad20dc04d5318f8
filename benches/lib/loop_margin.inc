* Phase margin of a loop gain t against frequency, included inside a .control block.
* t is taken with the sign that makes negative feedback real and positive at DC.

* sign at DC
let margin_ok = 0
let tmag = abs(t)
let tph = 180/pi*cph(t)
let npoints = length(tmag)
let dc_loop_db = 20*log10(tmag[0])
let dc_phase_deg = tph[0]
let tph = tph - 360*floor((tph[0] + 180)/360)
let dc_phase_deg = tph[0]
let negative_at_dc = (tmag[0] gt 1) and (abs(dc_phase_deg) lt 90)

* every unity crossing, up or down
* The margin is the angle between t and -1, so it is folded into 0 to 180 degrees.
let crossings = 0
let pm = 360
let unity = 0
let k = 1
while k lt npoints
  let below_before = tmag[k-1] lt 1
  let below_after = tmag[k] lt 1
  if below_before ne below_after
    let frac = log10(tmag[k-1])/(log10(tmag[k-1]) - log10(tmag[k]))
    let fcross = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^frac
    let phx = tph[k-1] + frac*(tph[k] - tph[k-1])
    let phx = phx - 360*floor((phx + 180)/360)
    let pmx = 180 - abs(phx)
    if pmx lt pm
      let pm = pmx
      let unity = fcross
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
let ends_below = tmag[npoints-1] lt 1

* figures
if negative_at_dc and (crossings gt 0) and ends_below
  let margin_ok = 1
end
if margin_ok
  let unity_mhz = unity/1e6
  echo "dc_loop_gain_db = $&dc_loop_db"
  echo "dc_phase_deg = $&dc_phase_deg"
  echo "unity_crossings = $&crossings"
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&pm"
else
  echo "loop margin: no margin formed (dc gain $&dc_loop_db dB, dc phase $&dc_phase_deg deg, $&crossings crossings)"
  quit 1
end
