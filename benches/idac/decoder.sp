* TIARS decoder bench: all 32 input words into the gate line loads
* ------------------------------------------------------------------------------
* decoder.sp    thermometer decoder truth table and edges
* ------------------------------------------------------------------------------

.include decoder_loads.inc

vdd  vdd  0 {vdd}

* ==============================================================================
* Input words
* ==============================================================================

* One word every 50 ns, with 20 ps edges on every input that changes. With EN
* high the codes run 15 0 14 1 13 2 12 3 11 4 10 5 9 6 7 8, so that every gate
* line is driven both ways by the code, and with EN low 8 7 9 6 10 5 11 4 12 3
* 13 2 14 1 0 15. The run starts in the last word, EN low and code 15, so the
* first edge, EN rising, pulls all nine lines low at once.
ven  en  0 pwl(0 0  50n 0 50.02n {vdd}  850n {vdd} 850.02n 0)
vb3  b3  0 pwl(0 {vdd}  100n {vdd} 100.02n 0  150n 0 150.02n {vdd}  200n {vdd} 200.02n 0
+ 250n 0 250.02n {vdd}  300n {vdd} 300.02n 0  350n 0 350.02n {vdd}  400n {vdd} 400.02n 0
+ 450n 0 450.02n {vdd}  500n {vdd} 500.02n 0  550n 0 550.02n {vdd}  600n {vdd} 600.02n 0
+ 650n 0 650.02n {vdd}  700n {vdd} 700.02n 0  800n 0 800.02n {vdd}  900n {vdd} 900.02n 0
+ 950n 0 950.02n {vdd}  1000n {vdd} 1000.02n 0  1050n 0 1050.02n {vdd}  1100n {vdd} 1100.02n 0
+ 1150n 0 1150.02n {vdd}  1200n {vdd} 1200.02n 0  1250n 0 1250.02n {vdd}  1300n {vdd} 1300.02n 0
+ 1350n 0 1350.02n {vdd}  1400n {vdd} 1400.02n 0  1450n 0 1450.02n {vdd}  1500n {vdd} 1500.02n 0
+ 1600n 0 1600.02n {vdd})
vb2  b2  0 pwl(0 {vdd}  100n {vdd} 100.02n 0  150n 0 150.02n {vdd}  200n {vdd} 200.02n 0
+ 250n 0 250.02n {vdd}  300n {vdd} 300.02n 0  350n 0 350.02n {vdd}  400n {vdd} 400.02n 0
+ 500n 0 500.02n {vdd}  550n {vdd} 550.02n 0  600n 0 600.02n {vdd}  650n {vdd} 650.02n 0
+ 700n 0 700.02n {vdd}  800n {vdd} 800.02n 0  900n 0 900.02n {vdd}  950n {vdd} 950.02n 0
+ 1000n 0 1000.02n {vdd}  1050n {vdd} 1050.02n 0  1100n 0 1100.02n {vdd}  1150n {vdd} 1150.02n 0
+ 1200n 0 1200.02n {vdd}  1300n {vdd} 1300.02n 0  1350n 0 1350.02n {vdd}  1400n {vdd} 1400.02n 0
+ 1450n 0 1450.02n {vdd}  1500n {vdd} 1500.02n 0  1600n 0 1600.02n {vdd})
vb1  b1  0 pwl(0 {vdd}  100n {vdd} 100.02n 0  150n 0 150.02n {vdd}  200n {vdd} 200.02n 0
+ 300n 0 300.02n {vdd}  350n {vdd} 350.02n 0  400n 0 400.02n {vdd}  500n {vdd} 500.02n 0
+ 550n 0 550.02n {vdd}  600n {vdd} 600.02n 0  700n 0 700.02n {vdd}  800n {vdd} 800.02n 0
+ 900n 0 900.02n {vdd}  950n {vdd} 950.02n 0  1000n 0 1000.02n {vdd}  1100n {vdd} 1100.02n 0
+ 1150n 0 1150.02n {vdd}  1200n {vdd} 1200.02n 0  1300n 0 1300.02n {vdd}  1350n {vdd} 1350.02n 0
+ 1400n 0 1400.02n {vdd}  1500n {vdd} 1500.02n 0  1600n 0 1600.02n {vdd})
vb0  b0  0 pwl(0 {vdd}  100n {vdd} 100.02n 0  200n 0 200.02n {vdd}  300n {vdd} 300.02n 0
+ 400n 0 400.02n {vdd}  500n {vdd} 500.02n 0  600n 0 600.02n {vdd}  700n {vdd} 700.02n 0
+ 750n 0 750.02n {vdd}  800n {vdd} 800.02n 0  900n 0 900.02n {vdd}  1000n {vdd} 1000.02n 0
+ 1100n 0 1100.02n {vdd}  1200n {vdd} 1200.02n 0  1300n 0 1300.02n {vdd}  1400n {vdd} 1400.02n 0
+ 1500n 0 1500.02n {vdd}  1550n {vdd} 1550.02n 0  1600n 0 1600.02n {vdd})

* ==============================================================================
* Decoder and gate line loads
* ==============================================================================

xdut en b3 b2 b1 b0 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd 0 tiars_idac_decoder

cg0  g0  0 {load_g0}
cg1  g1  0 {load_g1}
cg2  g2  0 {load_g2}
cg3  g3  0 {load_g3}
cg4  g4  0 {load_g4}
cg5  g5  0 {load_g5}
cg6  g6  0 {load_g6}
cg7  g7  0 {load_g7}
cg8  g8  0 {load_g8}

.control
* gate loads
let outside = 0
foreach k 0 1 2 3 4 5 6 7 8
  let load = @cg{$k}[capacitance]
  if (load lt 10e-15) or (load gt 10e-12)
    echo "Error: the load of G$k, $&load F, lies outside 10 fF to 10 pF"
    let outside = outside + 1
  end
end
if outside gt 0
  quit 1
end

tran 0.5n 1650n

* A run cut short by a failed time step would leave the last words unsampled.
let stop = 1650n
if time[length(time) - 1] lt stop * 0.999
  let end_time = time[length(time) - 1]
  echo "Error: the transient stopped at $&end_time s, short of $&stop s"
  quit 1
end

* sampling and edges
let word    = 50n
let edge    = 20p
let half    = v(vdd)[0] / 2
let low     = v(vdd)[0] * 0.1
let high    = v(vdd)[0] * 0.9
let wrong   = 0
let checked = 0
let edges   = 0
let slowest = 0
let slowest_output = -1
let seen = vector(32) * 0
let g8_fall = 0
let g8_rise = 0
let g8_fall_found = 0
let g8_rise_found = 0
let previous_code = -1
let previous_enabled = -1

* Word 0 is the starting state, a copy of word 32, sampled only as the level
* before the first edge.
let i = 0
while i le 32
  let sample = (i + 1) * word - 1n
  let start  = i * word
  meas tran input find v(en) at=$&sample
  let enabled = input gt half
  meas tran input find v(b3) at=$&sample
  let code = 8 * (input gt half)
  meas tran input find v(b2) at=$&sample
  let code = code + 4 * (input gt half)
  meas tran input find v(b1) at=$&sample
  let code = code + 2 * (input gt half)
  meas tran input find v(b0) at=$&sample
  let code = code + (input gt half)
  if i gt 0
    let seen = seen or (vector(32) eq (16 * enabled + code))
  end

  foreach k 0 1 2 3 4 5 6 7 8
    meas tran level find v(g$k) at=$&sample
    let expect_low = enabled and (code ge $k)
    let right = (expect_low and (level lt low)) or (not expect_low and (level gt high))
    if i gt 0
      let checked = checked + 1
      let wrong = wrong + 1 - right
      if (expect_low ne expect_low_g$k) and right and right_g$k
        meas tran crossing when v(g$k)=$&half cross=last from=$&start to=$&sample
        let delay = crossing - start - edge / 2
        let edges = edges + 1
        if delay gt slowest
          let slowest = delay
          let slowest_output = $k
        end
        if ($k eq 8) and enabled and (previous_enabled eq 1) and (previous_code eq 7) and (code eq 8)
          let g8_fall = delay
          let g8_fall_found = 1
        end
        if ($k eq 8) and enabled and (previous_enabled eq 1) and (previous_code eq 15) and (code eq 0)
          let g8_rise = delay
          let g8_rise_found = 1
        end
      end
    end
    let expect_low_g$k = expect_low
    let right_g$k = right
  end

  let previous_code = code
  let previous_enabled = enabled
  let i = i + 1
end

* figures
let input_words = mean(seen) * length(seen)
if (checked ne 288) or (input_words ne 32)
  echo "Error: $&checked outputs checked over $&input_words distinct words, 288 over 32 expected"
  quit 1
end
let slowest_edge = slowest * 1e9
echo "input_words = $&input_words"
echo "wrong_outputs = $&wrong"
echo "output_edges = $&edges"
if edges gt 0
  echo "slowest_edge = $&slowest_edge"
  echo "slowest_output = $&slowest_output"
end
if g8_fall_found
  let g8_fall = g8_fall * 1e9
  echo "g8_fall = $&g8_fall"
end
if g8_rise_found
  let g8_rise = g8_rise * 1e9
  echo "g8_rise = $&g8_rise"
end
.endc
.end
