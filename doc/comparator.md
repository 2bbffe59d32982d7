<!-- ------------------------------------------------------------------------------
     comparator.md    tiars_comparator datasheet draft
     ------------------------------------------------------------------------------ -->

# tiars_comparator

tiars_comparator is the clocked comparator of the wake-up receiver baseband. It is a StrongARM latch with a p-channel input pair, a set-reset latch of the project's own gates on its outputs and a signed trim word. This draft covers the schematic only. The layout, the matched pair from tiler::matched_pair, the extraction and the sign-off entries are not done yet, and no figure below comes from an extracted netlist.

## 1. Design

The comparator resets while CLK is low and decides on its rising edge. The p-channel pair was chosen because its gates at 0.35 V to 0.65 V leave more than 0.8 V of source-gate drive, while an n-channel pair would sit below its threshold at ss -40 C. The tail is 4 um long in total (two fingers of W 2 um, L 2 um) to keep the latch's leakage at 125 C small. The latch outputs x and y reach a NAND set-reset latch through inverters, so that its toggling does not kick x and y while they regenerate.

The devices are listed in the table below.

| Device | Type | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| XMT tail | pfet_01v8 | 2 | 2 | 2 |
| XM1, XM2 input pair | pfet_01v8 | 4 | 1 | 8 each |
| XM3, XM4 latch | pfet_01v8 | 2 | 0.5 | 1 |
| XM5, XM6 latch | nfet_01v8 | 1 | 0.5 | 1 |
| XR1 to XR4 reset | nfet_01v8 | 0.42 | 0.15 | 1 |
| trim finger | pfet_01v8 | 0.42 | 4 | 2^k for bit k, each side |
| trim switch, in the finger's drain | pfet_01v8 | 0.42 | 0.15 | 2^k for bit k, each side |
| clock, sign and output gates | tiars_inv, tiars_nand2 | | | 1 inverter, 14 NAND2 and 6 gates of the latch |

The pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | differential input, common mode 0.35 V to 0.65 V |
| CLK | in | reset while low, decision on the rising edge |
| TRIM0 to TRIM6 | in | trim magnitude, binary |
| TRIM7 | in | trim sign |
| OUTP, OUTN | out | decision, held through the reset phase |
| VDD, VSS | supply | 1.8 V |

Each trim bit k enables 2^k identical units of a long finger beside one input device, so the bit ratios rest on unit counts and not on device sizes. A finger count carries both `mult=` (the kit's mismatch sigma) and `m=` (the size). The switch sits in the finger's drain. With it in the source, the floating sources of the off units kept the last input and gave 3.75 mV of hysteresis at tt and common mode 0.5 V. With it in the drain the trip point with the previous decision of either sign is the same to the bisection's 9 uV.

## 2. Benches

The benches in benches/wurx/ are signoff decks that instantiate tiars_comparator and include no netlist. On the schematic, benches/wurx/run.tcl writes the kit's model section, the seed, the temperature and the supply as signoff does, includes the gates and a netlist (`-netlist`, by default the schematic), and runs ngspice with one thread. measure/comparator.tcl reads each log and fails on a cut or garbled log, a bisection that does not bracket its trip point, an undecided decision and a trim search that runs off the end of its range.

Every decision is one transient run from a reset operating point, stepped by `alter` on the sources, with one netlist load a run. A first clock cycle at -200 mV comes before the tested one, so that the set-reset latch does not start from the metastable point of the operating point. That cycle lasts 24.5 ns in the offset and timing benches. In the trim bench it is still 6 ns, which is too short for a decision, so there the latch starts from whichever state the operating point falls into. The decision read 50 ns after the tested edge does not depend on it, but the trim deck needs the same change.

The benches are listed in the table below.

| Bench | Figures | Method |
|---|---|---|
| comparator_trim | range_min, steps_same_sign, step_max, and each bit's step per code | offset by bisection (14 decisions, +/-150 mV window) at code 0, at 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127 of each sign, at common mode 0.35 V and 0.65 V |
| comparator_offset | pre_trim, code, residual | offset at code 0, then the trim search (one decision a step at zero input, ends first), then the offsets of the two codes it ends on, at common mode 0.5 V; one mismatch sample a run |
| comparator_timing | decision_worst | trip point by bisection, then CLK at VDD/2 to the moving output at VDD/2 at 1 mV beyond it in both polarities, at 0.35 V, 0.45 V, 0.55 V and 0.65 V |

The largest step is taken over the one-code steps that the trim bench measures, which are those at code 0 and at every carry. Steps inside a bit (such as 4 to 5) are not measured.

## 3. Trim study on the schematic

The trim study was run as `taskset -c 2,3 tclsh benches/wurx/run.tcl trim` with the decks of commit 43a73ec. The figures are in the table below, in mV. The bit columns give the offset change per code of bits 0 and 6 on the positive (p) and negative (m) side of the word.

| Corner | Common mode | Range up | Range down | Largest step | Bit 0 p | Bit 0 m | Bit 6 p | Bit 6 m |
|---|---|---|---|---|---|---|---|---|
| tt | 0.35 V | -34.97 | -46.11 | 1.373 | -0.806 | -1.373 | -0.409 | -0.566 |
| tt | 0.65 V | -28.78 | -34.97 | 1.044 | -0.696 | -1.044 | -0.343 | -0.431 |

Every measured step at tt has the same sign, but the trip point falls as the word rises, against the sense that the benches and the schematic's comment assume, so range_min reads -46.11 mV and the range row fails on its sign. The step per code shrinks by a factor of about 2 to 2.4 from bit 0 to bit 6 because the imbalance reaches 0.67 of the pair at full scale, and the negative side steps about 1.5 times as much as the positive side, which is not understood yet. The largest step, 1.373 mV at tt and 0.35 V, misses the 1 mV row.

At ss -40 C and common mode 0.65 V every bisection had an undecided decision, since the latch had not resolved 50 ns after the edge, so that corner gives no trim figures. The ff 125 C run was stopped before it finished.

## 4. Decision time on the schematic

The timing bench was run as `taskset -c 2,3 tclsh benches/wurx/run.tcl timing -workers 1` with the timing deck of the commit that adds this datasheet. The decision times at tt are in the table below, in ns.

| Common mode | Trip point (mV) | OUTP rising | OUTN rising |
|---|---|---|---|
| 0.35 V | 0.027 | 10.31 | 10.44 |
| 0.45 V | 0.027 | 9.89 | 9.97 |
| 0.55 V | 0.027 | 11.54 | 11.59 |
| 0.65 V | 0.027 | 16.26 | 16.30 |

decision_worst at tt is 16.30 ns at 0.65 V, inside the 50 ns row and outside the 10 ns stretch row. At ss -40 C the same run gave 12.92 ns and 12.99 ns at 0.35 V, 14.89 ns and 14.93 ns at 0.45 V and 22.32 ns and 22.35 ns at 0.55 V, and at 0.65 V neither output reached VDD/2 within 50 ns of the edge, so the reader fails that corner. The ff 125 C run was stopped before it finished.

## 5. Offset and hand comparison

The offset bench of 40 samples and the comparison of the pre-trim sigma with the pair's Avt were not run. The hand figure is the pair's own, sqrt(2) Avt / sqrt(W L), with the kit's Avt of 5.856 mV um for pfet_01v8 and 32 um2 for each input device, which gives 1.464 mV. measure/comparator.tcl prints it beside the sigma of the samples and their ratio (`tclsh benches/wurx/run.tcl offset -seeds 1-40`).

## 6. Planted fault

tests/cases/comparator_trim_bit_stuck.patch puts the gate of the 32 switches of bit 5 beside XM1 on VDD. Codes +32 to +63 then repeat codes 0 to +31, so the step from +31 to +32 reverses, and the rows cmp_trim_sign and cmp_trim_step catch it. The patch was applied to a clean copy with `patch --dry-run` only, and it has not been simulated.

## 7. Open items

The items below are not done.

- The trim sense is inverted against the benches. Swapping the sign inputs of the enable gates (TRIM7 for the fingers beside XM1) is the intended fix, after which the study must run again.
- The largest step misses 1 mV at tt, and the steps differ between the two sides of the word.
- The comparator does not decide within 50 ns at ss -40 C and common mode 0.65 V.
- The offset bench of 40 samples, the hand comparison of the sigma, and the trim and timing runs at the remaining corners.
- The layout, the input pair tiled by tiler::matched_pair, the extraction, the sign-off entries and the design review rows for N2 and N5.
- The latch leakage at ff 125 C has not been measured.
