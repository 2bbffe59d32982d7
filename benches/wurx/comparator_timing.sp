* TIARS comparator timing bench: decision time 1 mV beyond the trip point
* ------------------------------------------------------------------------------
* comparator_timing.sp    decision time over common mode 0.35 V to 0.65 V
* ------------------------------------------------------------------------------

.option klu
.csparam vddc = {vdd}

* supply, inputs, clock and trim word
vdd   vdd  0 {vdd}
vinp  inp  0 pwl(0 0.4 1 0.4)
vinn  inn  0 pwl(0 0.6 1 0.6)
vclk  clk  0 pwl(0 0 0.5n 0 0.55n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd})
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 0
vt4   t4   0 0
vt5   t5   0 0
vt6   t6   0 0
vt7   t7   0 0

xcmp  inp inn clk t0 t1 t2 t3 t4 t5 t6 t7 outp outn vdd 0 tiars_comparator
coutp outp 0 5f
coutn outn 0 5f

.save v(outp) v(outn) v(clk)

.control
set numdgt = 8

* Bisection decisions start from OUTP low, set by a first clock cycle at
* -200 mV. Each timed decision starts from the opposite output, so the
* output that is timed always moves.
let start_low  = -0.15
let start_high = 0.15
let steps = 14
let half = vddc / 2
set undecided = 0

foreach cm 0.35 0.45 0.55 0.65
  if $cm eq 0.35
    set cmtag = cm035
  end
  if $cm eq 0.45
    set cmtag = cm045
  end
  if $cm eq 0.55
    set cmtag = cm055
  end
  if $cm eq 0.65
    set cmtag = cm065
  end
  let vcm = $cm
  let preset = -0.2
  let low  = start_low
  let high = start_high
  let step = 0
  while step < steps
    let vd = (low + high) / 2
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    let pp = vcm + preset / 2
    let pn = vcm - preset / 2
    alter @vinp[pwl] = [ 0 $&pp 26n $&pp 27n $&vp ]
    alter @vinn[pwl] = [ 0 $&pn 26n $&pn 27n $&vn ]
    tran 0.2n 80n
    let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    if decision gt vddc / 2
      set above = 1
    else
      set above = 0
      if decision gt -vddc / 2
        set undecided = 1
      end
    end
    setplot const
    destroy all
    if $above eq 1
      let high = vd
    else
      let low = vd
    end
    let step = step + 1
  end
  if low eq start_low
    let bracketed = 0
  else
    if high eq start_high
      let bracketed = 0
    else
      let bracketed = 1
    end
  end
  let trip = (low + high) / 2
  let trip_mv = 1000 * trip
  echo "trip_$cmtag = $&trip_mv"
  echo "bracketed_$cmtag = $&bracketed"

  foreach sense 1 -1
    if $sense gt 0
      set polarity = pos
      let preset = -0.2
      let vd = trip + 1m
    else
      set polarity = neg
      let preset = 0.2
      let vd = trip - 1m
    end
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    let pp = vcm + preset / 2
    let pn = vcm - preset / 2
    alter @vinp[pwl] = [ 0 $&pp 26n $&pp 27n $&vp ]
    alter @vinn[pwl] = [ 0 $&pn 26n $&pn 27n $&vn ]
    tran 0.01n 80n
    meas tran edge_$polarity when v(clk)=$&half rise=2
    if $sense gt 0
      meas tran out_$polarity when v(outp)=$&half rise=1 from=30n
    else
      meas tran out_$polarity when v(outn)=$&half rise=1 from=30n
    end
    let decision = (out_$polarity - edge_$polarity) * 1e9
    echo "decision_{$cmtag}_$polarity = $&decision"
    setplot const
    destroy all
  end
end
if $undecided eq 1
  echo "undecided decision in the timing bench"
end
.endc
.end
