* sample_ramp voltage-to-time linearity, written for gibladder.benches.sample_ramp vtc

VDD vdd 0 {vdd}

* CORNER TIMING AND LEVELS
* signoff gives the deck only vdd, so the corner is chosen by supply (1.08 V ss, 1.2 V tt, 1.32 V ff).
* The tap delays are the extracted reference_time_generator's.
.param window = {vdd < 1.14 ? 3.1n : vdd < 1.26 ? 2.0n : 1.3n}
.param tap = {vdd < 1.14 ? 431.6p : vdd < 1.26 ? 277.7p : 189.6p}
* The level is the highest Vref that keeps 0.18 V across the ramp mirror.
.param level = {vdd - 0.18}
.param ramp_time = {vdd < 1.14 ? 11n : 10n}
.param start = 0.2n
.param edge = 40p

* SOURCES
IREF iref 0 10u
VIN vin 0 0.19
VL level 0 {level}
* the tap delay in ns, as a level for the reader
VTAP tap 0 {tap * 1e9}
VS s_pulse 0 pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vdd} {start + window - edge / 2} {vdd}
+ {start + window + edge / 2} 0)
VSB s_pulse_b 0 pwl(0 {vdd} {start - edge / 2} {vdd} {start + edge / 2} 0 {start + window - edge / 2} 0
+ {start + window + edge / 2} {vdd})
VB boost 0 pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vdd} {start + window / 2 - edge / 2} {vdd}
+ {start + window / 2 + edge / 2} 0)
VBB boost_b 0 pwl(0 {vdd} {start - edge / 2} {vdd} {start + edge / 2} 0 {start + window / 2 - edge / 2} 0
+ {start + window / 2 + edge / 2} {vdd})

* GAIN WORD, one bit source each
VWORD word 0 7
BG3 g3 0 v = {vdd} * (floor(v(word) / 8 + 0.01) - 2 * floor(v(word) / 16 + 0.01))
BG2 g2 0 v = {vdd} * (floor(v(word) / 4 + 0.01) - 2 * floor(v(word) / 8 + 0.01))
BG1 g1 0 v = {vdd} * (floor(v(word) / 2 + 0.01) - 2 * floor(v(word) / 4 + 0.01))
BG0 g0 0 v = {vdd} * (floor(v(word) + 0.01) - 2 * floor(v(word) / 2 + 0.01))

* RAMP HOLD for the current of each word, open in the transients
VHOLD hold 0 0.75
VHOLDON hold_on 0 1
SHOLD ramp hold hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

XDUT vin s_pulse s_pulse_b boost boost_b iref g3 g2 g1 g0 ramp vdd 0 sample_ramp

.ic v(ramp)={vdd}
.tran 5p {start + window + ramp_time}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* CURRENT OF EVERY WORD
dc vword 0 15 1
let word = v(word)
let current = i(vhold)
wrdata vtc_gain.txt word current
setplot const
let currents = vector(16)
let index = 0
while index < 16
  let currents[index] = dc1.current[index]
  let index = index + 1
end

* SLOPE AT GAIN 0, 15 AND 7, mid input; the last run gives the slope that scales the others
alter vholdon dc = 0
foreach gain 0 15 7
  alter vword dc = $gain
  run
  let time_window = v(s_pulse)
  let ramp = v(ramp)
  let vin = v(vin)
  let level = v(level)
  let word = v(word)
  let tap = v(tap)
  wrdata vtc_slope_{$gain}.txt vin word time_window ramp level tap
end
* slope over the last 0.3 ns before the crossing, as gibladder.benches.sample_ramp reads it
* The crossing is sought after the gate opens, because the node can dip below the level and come back while
* the gate closes onto the follower.
let level_value = v(level)[0]
let half_supply = v(vdd)[0] / 2
meas tran gate_open when v(s_pulse)=$&half_supply fall=1
meas tran slope_cross when v(ramp)=$&level_value rise=1 td=$&gate_open
let before = slope_cross - 0.3e-9
meas tran slope_start find v(ramp) at=$&before
let slope = (level_value - slope_start) / 0.3e-9
let tap_delay = v(tap)[0] * 1e-9
set slope_value = $&slope
set tap_value = $&tap_delay

* WORD NEAREST THE FULL SCALE of 320 mV
setplot const
let scale = abs($slope_value * currents / currents[7] * 16 * $tap_value - 0.32)
let best = 0
let index = 0
while index < 16
  if scale[index] < scale[best]
    let best = index
  end
  let index = index + 1
end
alter vword dc = $&best

* INPUTS
foreach level 0.02 0.0625 0.105 0.1475 0.19 0.2325 0.275 0.3175 0.36
  alter vin dc = $level
  run
  let time_window = v(s_pulse)
  let ramp = v(ramp)
  let vin = v(vin)
  let level = v(level)
  let word = v(word)
  let tap = v(tap)
  wrdata vtc_{$level}.txt vin word time_window ramp level tap
end
.endc

.end
