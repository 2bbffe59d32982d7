* TIARS comparator trim bench: offset at each trim code of the carry points
* ------------------------------------------------------------------------------
* comparator_trim.sp    trim steps at common mode 0.35 V and 0.65 V
* ------------------------------------------------------------------------------

.option klu
.csparam vddc = {vdd}

* supply, inputs, clock and trim word
vdd   vdd  0 {vdd}
vinp  inp  0 pwl(0 0.4 1 0.4)
vinn  inn  0 pwl(0 0.6 1 0.6)
vclk  clk  0 pwl(0 0 0.5n 0 0.55n {vdd} 6.5n {vdd} 6.55n 0 12n 0 12.05n {vdd})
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

* The first clock cycle decides at -200 mV, so every decision starts from
* a set-reset latch with OUTP low, and not from the metastable point of
* the operating point. The test input follows at 8 ns, the edge at 12 ns.
let preset = -0.2
let start_low  = -0.15
let start_high = 0.15
let steps = 14

foreach cm 0.35 0.65
  if $cm eq 0.35
    set cmtag = cm035
  else
    set cmtag = cm065
  end
  let vcm = $cm
  foreach sign 0 -1 1
    if $sign eq 0
      set side = z
      set mags = ( 0 )
    else
      set mags = ( 1 2 3 4 7 8 15 16 31 32 63 64 127 )
      if $sign lt 0
        set side = m
      else
        set side = p
      end
    end
    foreach mag $mags

      * trim word
      let magnitude = $mag
      let weight = 1
      foreach bit 0 1 2 3 4 5 6
        let level = (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))) * vddc
        alter vt$bit dc = $&level
        let weight = 2 * weight
      end
      if $sign lt 0
        let level = vddc
      else
        let level = 0
      end
      alter vt7 dc = $&level

      * bisection, one decision a step
      let low  = start_low
      let high = start_high
      let step = 0
      set undecided = 0
      while step < steps
        let vd = (low + high) / 2
        let vp = vcm + vd / 2
        let vn = vcm - vd / 2
        let pp = vcm + preset / 2
        let pn = vcm - preset / 2
        alter @vinp[pwl] = [ 0 $&pp 8n $&pp 9n $&vp ]
        alter @vinn[pwl] = [ 0 $&pn 8n $&pn 9n $&vn ]
        tran 0.2n 62n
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

      * A trip point outside the start window leaves one end unmoved.
      if low eq start_low
        let bracketed = 0
      else
        if high eq start_high
          let bracketed = 0
        else
          let bracketed = 1
        end
      end
      if $undecided eq 1
        let bracketed = 0
        echo "undecided decision at $cmtag $side$mag"
      end
      let offset = 1000 * (low + high) / 2
      echo "off_{$cmtag}_$side$mag = $&offset"
      echo "bracketed_{$cmtag}_$side$mag = $&bracketed"
    end
  end
end
.endc
.end
