* latch_bank minimum overlap of latches 15, 8 and 0, written for gibladder.benches.latch_bank delta

VDD vdd 0 {vdd}

* CORNER TIMING
* signoff gives the deck only vdd, so the corner's timing is chosen by supply (1.08 V ss, 1.2 V tt, 1.32 V ff).
.param tap = {vdd < 1.14 ? 431.6p : vdd < 1.26 ? 277.7p : 189.6p}
.param first = {vdd < 1.14 ? 736.2p : vdd < 1.26 ? 467.8p : 315.7p}
.param ref_ratio = {vdd < 1.14 ? 0.92 : vdd < 1.26 ? 0.90 : 0.89}
.param ref0_ratio = {vdd < 1.14 ? 0.38 : vdd < 1.26 ? 0.38 : 0.37}
.param settle = {vdd < 1.14 ? 0.8n : vdd < 1.26 ? 0.5n : 0.35n}

.param clock = 0.25n
.param edge = {0.15 * tap}
.param ref_width = {ref_ratio * tap}
.param ref0_width = {ref0_ratio * tap}
.param in_width = {0.75 * tap}

* REF[8] and REF[0] follow REF[15] at two and four taps, closer than in the ladder, to keep the run short.
* D is read 1 ns after each capture, by which time the next conversion has begun; the flip-flops hold it.
.param ref15_start = {first}
.param ref8_start = {first + 2 * tap}
.param ref0_start = {first + 4 * tap}
.param capture = {ref0_start + ref0_width + settle}
.param period = {capture + 0.3n}
.csparam tap_seconds = {tap}

* OVERLAP STEPS
* Each overlap is its bracket start in coarse steps plus a number of fine steps. A fine step is a seventh of a
* coarse one, 4.9 ps at ss. REF[0] stops at its fifth coarse step (0.32 T_tap), the last one inside the pulse.
.param coarse = {0.08 * tap}
.param fine_index = 0
.param end15_index = 0
.param end8_index = 0
.param end0_index = 0
.param start15_index = 0
.param start8_index = 0
.param start0_index = 0
.param end15_overlap = {end15_index * coarse + fine_index * coarse / 7}
.param end8_overlap = {end8_index * coarse + fine_index * coarse / 7}
.param end0_overlap = {min(end0_index, 4) * coarse + fine_index * coarse / 7}
.param start15_overlap = {start15_index * coarse + fine_index * coarse / 7}
.param start8_overlap = {start8_index * coarse + fine_index * coarse / 7}
.param start0_overlap = {min(start0_index, 4) * coarse + fine_index * coarse / 7}

* CLOCKS
* Both clocks come from sources at the bank's ports, so that their 50% points fall exactly where the timing
* puts them, whatever the load of the bank's inputs.
VCLKREF clk_ref 0 pulse(0 {vdd} {clock - edge / 2} {edge} {edge} {period / 2 - edge} {period})
VCLKSMPL clk_smpl 0 pulse(0 {vdd} {clock + capture - edge / 2} {edge} {edge} {period / 2 - edge} {period})

* REFERENCE PULSES
VREF15 ref15 0 pulse(0 {vdd} {clock + ref15_start - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF8 ref8 0 pulse(0 {vdd} {clock + ref8_start - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF0 ref0 0 pulse(0 {vdd} {clock + ref0_start - edge / 2} {edge} {edge} {ref0_width - edge} {period})
VREF14 ref14 0 0
VREF13 ref13 0 0
VREF12 ref12 0 0
VREF11 ref11 0 0
VREF10 ref10 0 0
VREF9 ref9 0 0
VREF7 ref7 0 0
VREF6 ref6 0 0
VREF5 ref5 0 0
VREF4 ref4 0 0
VREF3 ref3 0 0
VREF2 ref2 0 0
VREF1 ref1 0 0

* INPUT PULSE
* one sub-pulse for each tested latch, rising inside its REF in the first conversion and falling inside it in
* the second
.param in_rise15 = {clock + ref15_start + ref_width - end15_overlap}
.param in_rise8 = {clock + ref8_start + ref_width - end8_overlap}
.param in_rise0 = {clock + ref0_start + ref0_width - end0_overlap}
.param in_fall15 = {clock + period + ref15_start + start15_overlap}
.param in_fall8 = {clock + period + ref8_start + start8_overlap}
.param in_fall0 = {clock + period + ref0_start + start0_overlap}
VIN in_pulse 0 pwl(0 0
+ {in_rise15 - edge / 2} 0 {in_rise15 + edge / 2} {vdd} {in_rise15 + in_width - edge / 2} {vdd} {in_rise15 + in_width + edge / 2} 0
+ {in_rise8 - edge / 2} 0 {in_rise8 + edge / 2} {vdd} {in_rise8 + in_width - edge / 2} {vdd} {in_rise8 + in_width + edge / 2} 0
+ {in_rise0 - edge / 2} 0 {in_rise0 + edge / 2} {vdd} {in_rise0 + in_width - edge / 2} {vdd} {in_rise0 + in_width + edge / 2} 0
+ {in_fall15 - in_width - edge / 2} 0 {in_fall15 - in_width + edge / 2} {vdd} {in_fall15 - edge / 2} {vdd} {in_fall15 + edge / 2} 0
+ {in_fall8 - in_width - edge / 2} 0 {in_fall8 - in_width + edge / 2} {vdd} {in_fall8 - edge / 2} {vdd} {in_fall8 + edge / 2} 0
+ {in_fall0 - in_width - edge / 2} 0 {in_fall0 - in_width + edge / 2} {vdd} {in_fall0 - edge / 2} {vdd} {in_fall0 + edge / 2} 0)

XDUT clk_ref clk_smpl in_pulse
+ ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 latch_bank

* KLU solves the extracted bank about five times faster than the default solver, with the same waveforms
.option klu
.tran 5p {clock + period + capture + 1.05n}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set end15_found = -1
set end8_found = -1
set end0_found = -1
set start15_found = -1
set start8_found = -1
set start0_found = -1

* COARSE PASS
* The coarse pass stops at the step where the last test discharges.
set index = 0
while $index lt 8
  alterparam fine_index = 0
  alterparam end15_index = $index
  alterparam end8_index = $index
  alterparam end0_index = $index
  alterparam start15_index = $index
  alterparam start8_index = $index
  alterparam start0_index = $index
  reset
  run
  let tap = 0 * time + tap_seconds
  let clk_ref = v(clk_ref)
  let clk_smpl = v(clk_smpl)
  let in_pulse = v(in_pulse)
  let ref15 = v(ref15)
  let ref8 = v(ref8)
  let ref0 = v(ref0)
  let l15 = v(xdut.l15)
  let l8 = v(xdut.l8)
  let l0 = v(xdut.l0)
  let d15 = v(d15)
  let d8 = v(d8)
  let d0 = v(d0)
  wrdata latch_delta_coarse_{$index}.txt clk_ref clk_smpl in_pulse tap ref15 ref8 ref0 l15 l8 l0 d15 d8 d0

  * The measures go to /dev/null, because signoff would take each printed one for a figure.
  let half = v(vdd)[0] / 2
  meas tran capture_end when v(clk_smpl)=$&half rise=1 > /dev/null
  meas tran capture_start when v(clk_smpl)=$&half rise=2 > /dev/null
  let read_end = capture_end + 1n
  let read_start = capture_start + 1n
  meas tran end15_level find v(d15) at=$&read_end > /dev/null
  meas tran end8_level find v(d8) at=$&read_end > /dev/null
  meas tran end0_level find v(d0) at=$&read_end > /dev/null
  meas tran start15_level find v(d15) at=$&read_start > /dev/null
  meas tran start8_level find v(d8) at=$&read_start > /dev/null
  meas tran start0_level find v(d0) at=$&read_start > /dev/null
  set done = 1
  if end15_level lt half
    if $end15_found lt 0
      set end15_found = $index
    end
  end
  if $end15_found lt 0
    set done = 0
  end
  if end8_level lt half
    if $end8_found lt 0
      set end8_found = $index
    end
  end
  if $end8_found lt 0
    set done = 0
  end
  if end0_level lt half
    if $end0_found lt 0
      set end0_found = $index
    end
  end
  if $end0_found lt 0
    set done = 0
  end
  if start15_level lt half
    if $start15_found lt 0
      set start15_found = $index
    end
  end
  if $start15_found lt 0
    set done = 0
  end
  if start8_level lt half
    if $start8_found lt 0
      set start8_found = $index
    end
  end
  if $start8_found lt 0
    set done = 0
  end
  if start0_level lt half
    if $start0_found lt 0
      set start0_found = $index
    end
  end
  if $start0_found lt 0
    set done = 0
  end
  let next = $index + 1
  set index = "$&next"
  if $done eq 1
    break
  end
end

* FINE PASS
* Six fine steps inside each bracket close it. A test with no bracket fails in gibladder.benches.latch_bank
* on the coarse files alone, so the fine pass is left out then.
set bracketed = 1
if $end15_found lt 1
  set bracketed = 0
end
if $end8_found lt 1
  set bracketed = 0
end
if $end0_found lt 1
  set bracketed = 0
end
if $start15_found lt 1
  set bracketed = 0
end
if $start8_found lt 1
  set bracketed = 0
end
if $start0_found lt 1
  set bracketed = 0
end
if $bracketed eq 1
  let base = $end15_found - 1
  alterparam end15_index = $&base
  let base = $end8_found - 1
  alterparam end8_index = $&base
  let base = $end0_found - 1
  alterparam end0_index = $&base
  let base = $start15_found - 1
  alterparam start15_index = $&base
  let base = $start8_found - 1
  alterparam start8_index = $&base
  let base = $start0_found - 1
  alterparam start0_index = $&base
  set step = 1
  while $step lt 7
    alterparam fine_index = $step
    reset
    run
    let tap = 0 * time + tap_seconds
    let clk_ref = v(clk_ref)
    let clk_smpl = v(clk_smpl)
    let in_pulse = v(in_pulse)
    let ref15 = v(ref15)
    let ref8 = v(ref8)
    let ref0 = v(ref0)
    let l15 = v(xdut.l15)
    let l8 = v(xdut.l8)
    let l0 = v(xdut.l0)
    let d15 = v(d15)
    let d8 = v(d8)
    let d0 = v(d0)
    wrdata latch_delta_fine_{$step}.txt clk_ref clk_smpl in_pulse tap ref15 ref8 ref0 l15 l8 l0 d15 d8 d0
    let next = $step + 1
    set step = "$&next"
  end
end
.endc

.end
