* rppd_string tap ratios at the corner's supply
* Only the errors are printed, because signoff sim shortens a summary of more than 30 figures.

VTOP top 0 {vdd}

X1 top tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 0
+ rppd_string

.control
op

* SEGMENT COUNTS
let taps = 16
let bottom = 45
let segments = 75

* TAP ERRORS
* The if test does not expand {$index}, so it reads the plain vectors ratio and error. Both are cleared on
* every pass, so that a tap without a voltage prints nothing rather than the figures of the tap below it.
let tap_error_worst_ppm = 0
let tap_worst = -1
let measured = 0
let k = 0
while k < taps
  set index = "$&k"
  let ratio = v(tap{$index}) / v(top)
  let error = (ratio - (bottom + k) / segments) * 1e6
  let tap_error_{$index}_ppm = error
  print tap_error_{$index}_ppm
  let measured = measured + 1 + 0 * error
  if abs(error) > tap_error_worst_ppm
    let tap_error_worst_ppm = abs(error)
    let tap_worst = k
  end
  unlet ratio error
  let k = k + 1
end

* WORST TAP
* A worst taken over fewer than every tap is not printed.
if measured < taps
  unlet tap_error_worst_ppm tap_worst
end
print tap_error_worst_ppm tap_worst
.endc

.end
