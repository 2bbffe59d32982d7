* TIARS comparator offset bench: offset, trim search and residual of one sample
* ------------------------------------------------------------------------------
* comparator_offset.sp    pre-trim offset and residual at common mode 0.5 V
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

.save v(outp) v(outn)

.control
set numdgt = 8

* Every decision starts from a set-reset latch with OUTP low, set by a
* first clock cycle at -200 mV, and not from the metastable point of the
* operating point. The test input follows at 26 ns, the edge at 30 ns.
let preset = -0.2
let start_low  = -0.15
let start_high = 0.15
let steps = 14
let vcm = 0.5
set undecided = 0

* Trim search, one decision a step at zero input. The trip point rises
* with the code, so OUTP is high at code -127 and low at +127.
let code_low  = -127
let code_high = 127
let search_bracketed = 1
let round = 0
while round < 10
  if round eq 0
    let code = code_low
  else
    if round eq 1
      let code = code_high
    else
      if code_high - code_low le 1
        break
      end
      let code = floor((code_low + code_high) / 2)
    end
  end
  let magnitude = abs(code)
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))) * vddc
    alter vt$bit dc = $&level
    let weight = 2 * weight
  end
  if code lt 0
    let level = vddc
  else
    let level = 0
  end
  alter vt7 dc = $&level
  let vp = vcm + 0 / 2
  let vn = vcm - 0 / 2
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
  if round eq 0
    if $above eq 0
      let search_bracketed = 0
      break
    end
  else
    if round eq 1
      if $above eq 1
        let search_bracketed = 0
        break
      end
    else
      if $above eq 1
        let code_low = code
      else
        let code_high = code
      end
    end
  end
  let round = round + 1
end
echo "search_bracketed = $&search_bracketed"
echo "code_low = $&code_low"
echo "code_high = $&code_high"

* offsets by bisection at code 0 and at the two codes of the search
foreach index 0 1 2
  if $index eq 0
    set target = pre
    let code = 0
  end
  if $index eq 1
    set target = low
    let code = code_low
  end
  if $index eq 2
    set target = high
    let code = code_high
  end
  let magnitude = abs(code)
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))) * vddc
    alter vt$bit dc = $&level
    let weight = 2 * weight
  end
  if code lt 0
    let level = vddc
  else
    let level = 0
  end
  alter vt7 dc = $&level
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
  let offset = 1000 * (low + high) / 2
  echo "offset_$target = $&offset"
  echo "bracketed_$target = $&bracketed"
end
if $undecided eq 1
  echo "undecided decision in the offset bench"
end
.endc
.end
