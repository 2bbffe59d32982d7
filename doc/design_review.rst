.. ------------------------------------------------------------------------------
.. design_review.rst    TIARS design review findings
.. ------------------------------------------------------------------------------

===================
TIARS design review
===================

The plan of the DAC was reviewed before any design work, by reviewers who
had only the requirements and the plan, and the plan was then fixed.
Findings R10 and R11 come from a second round on the revised bias scheme,
R12 from a review of the straps, decoder and top cell, X1 to X3 from a
review of the sign-off extraction of the top cell, and X4 to X6 from
probes of the built top cell and its benches.
Each finding is listed with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it.

1. Findings of the review
=========================

The table below lists the eleven findings of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At ss -40 C with res high and R of 500 kOhm nominal (680 kOhm with the
       stated temperature coefficient), the bottom mirror device sits at Vsd
       0.127 V against a vdsat of 0.398 V. sigma_u then grows from 0.57 % to
       1.92 %, and level 8 reaches 6.1 % (magnitude of the mean plus 3 sigma).
       The margin is -0.02 V even at tt.
     - high
     - Cutting R to about 150 kOhm nominal closes the cold end (+0.11 V at
       ss -40 C with 203 kOhm). A later probe put the cascode at about 0.05 V
       at ff 125 C with R of 100 kOhm and Vout 0.9 V, so one fixed R may not
       serve both ends. The resistor is replaced by a self-biased cascode, a
       pfet_01v8 of W 1 um and L 0.2 um with its gate on VBP, which tracks the
       mirror over process and temperature. The drain-side mirror margin is
       +0.175 V at tt, +0.093 V at ss -40 C and +0.251 V at ff 125 C, the
       cascode is saturated at Vout 0.9 V at all three corners, and sigma_u is
       0.564 % over 200 seeds (the architecture, section 2.4).
     - Now, benches/cells/unit.sp prints the margin of the drain-side mirror device
       over vdsat and the cascode margin at Vout 0.9 V for one unit, and
       benches/idac/bias.sp prints both for the S0 unit and for an S8 unit of the
       extracted DAC at level 8 and Vout 0.9 V at every corner. The rows
       dac_mirror_margin and dac_mirror_margin_s8 (at least 0.05 V) and
       dac_cascode_margin and dac_cascode_margin_s8 (at least 0 V) hold them,
       and in ``make signoff`` on commit 1dc849c the least margins are
       0.086 V for the mirror at ss -40 C and 0.097 V for the cascode at
       ff 125 C (Compliance, bias, leakage and settling of the current DAC,
       section 3). The crossing study of the DAC (Corner crossings of the
       current DAC tiars_idac) ran once outside CI on the working tree of
       commit 67a8759: the least mirror margin is 0.086 V at ss -40 C with
       res and cap low, and the cascode margin is -0.046 V at ff 125 C and
       1.62 V, the unit's known stretch miss, where the compliance is
       0.066 %. That case is listed in signoff/pending.
   * - R2
     - A res_xhigh_po of 0.35 um x 68 um at 1 uA reads 501 kOhm at -40 C,
       27 C and 125 C, whereas the model's stated tc1 and tc2 give 586 kOhm
       and 390 kOhm. A corner bench therefore sees only the sheet corners
       (426 kOhm to 576 kOhm) in place of 334 kOhm to 678 kOhm.
     - high
     - Any bench that depends on R forces it to both ends of the stated span,
       and the datasheet states the gap in the model. After the R1 fix the DAC
       has no resistor, and the rule applies to the calibration study and the
       later reference.
     - Now, benches/cells/rxhp.sp runs the tiars_rxhp_seg cell from -40 C to
       125 C and prints both the simulated R and the R that the stated
       coefficients give. In ``make signoff`` on the working tree of the
       commit that brought the drift bench, the stretch rows read
       84.99 kOhm to 115.01 kOhm simulated and 67.6 kOhm to 135.86 kOhm
       stated over the corners, and ``make test`` holds the stated R to a
       hand calculation within 2 %. The DAC itself holds no resistor.
   * - R3
     - At ss -40 C, level 8 and Vout 0.9 V, a switch at the output end, with
       its gate at 0 V and body at VDD, needs its source near 1.15 V to pass
       100 nA. This leaves at most 0.59 V for the mirror stack and cascode,
       which need about 0.57 V.
     - high
     - The switch is placed between the mirror stack and the cascode, where it
       runs in deep triode with about 5 mV across it.
     - Now, benches/cells/unit.sp prints the compliance of one unit over Vout 0.1 V
       to 0.9 V and the cascode margin at Vout 0.9 V, and
       benches/idac/compliance.sp runs every level of the extracted DAC at tt,
       ss -40 C and ff 125 C. In ``make signoff`` on commit 1dc849c the
       worst is 0.091 % at ss -40 C, and the cascode margin of the bias bench
       is 0.365 V there.
   * - R4
     - At tt with R of 500 kOhm, a single reference cascode of W 10 um falls
       in another model bin and sets the reference mirror drain 44 mV above
       those of the units (64 mV at ff 125 C). I(0) is then 102.4 nA at tt
       and 110.7 nA at ss -40 C, and level 0 into 9 MOhm rises above 0.9 V.
     - medium
     - The reference is built from ten complete unit cells with their switches
       on. The drains then agree within 4 mV and I(0) is 99.9 nA. With the
       self-biased cascode the outputs of the reference units are strapped to
       IREF, and I(0) is 100.0 nA at tt, ss -40 C and ff 125 C.
     - Now, benches/idac/levels.sp prints I(0) and the gain from IREF to I(0) at
       every corner for the stretch row levels_gain, and in ``make signoff``
       on the working tree of the commit that brought the drift bench I(0)
       is 99.997 nA at tt and 99.983 nA at ss -40 C, and 105.98 nA at
       ff 125 C, where the off units' leakage adds about 6 nA (finding
       R11). The reference units' strap to IREF is part of the schematic of
       tiars_idac_core, which passes signoff's LVS.
   * - R5
     - At ss -40 C with res high and 680 kOhm, V(IREF) is 0.202 V, and
       0.077 V at 1.62 V supply. Both are below the 0.25 V floor.
     - medium
     - The IREF floor in the datasheet is taken from the worst crossing of the
       bias bench. The R1 fix lifts V(IREF) to 0.326 V at ss -40 C, and to
       0.146 V at 1.62 V supply, which the crossing study records.
     - Now, benches/idac/bias.sp prints V(IREF) at every corner for the stretch
       row iref_voltage, and in ``make signoff`` on commit 1dc849c it is
       0.326 V at ss -40 C,
       the lowest of the binding corners. In the crossing study, run once
       outside CI on the working tree of commit 67a8759, the lowest is
       0.206 V at tt and 1.62 V (Corner crossings of the current DAC
       tiars_idac, section 2). ss at 1.62 V was not among its crossings.
   * - R6
     - The direct measurement uses one 10 pF capacitor and a fixed window.
       Level 8 may ramp only 0.8 V, so level 0 ramps 3.1 mV, and 0.2 % of
       that is 6 uV, far below the default tolerance of ngspice. The 255 drains
       add 57 fF, which is an error of 0.57 %.
     - medium
     - Each level ramps between two thresholds about 0.5 V apart, into 100 pF
       or more or with C_OUT from an AC run added, with tight reltol and vntol
       and a first check against an ideal source. The capacitor was later
       scaled with the level (finding R10).
     - Now, benches/idac/levels_direct.sp times each level on a ramp of
       40 pF x 2^k from 0.25 V to 0.75 V with C_OUT from an AC run at
       1 MHz, an ideal source timed the same way reads within 0.02 % (row
       direct_method), and ``make direct`` holds every level within 0.2 % of
       the levels bench. On the working tree of the commit that brought it
       the largest gap is -0.061 % at level 0 (Levels of the current DAC
       tiars_idac, section 9).
   * - R7
     - At ff 85 C with EN low and Vout 0.9 V, one off switch reads 0.95 pA
       with gmin 1e-12 S, against 53 fA with 1e-15 S. The 254 off units add
       0.33 nA to level 0, which moves the level-8 ratio from -0.39 % to
       -0.72 %.
     - medium
     - Each bench sets gmin to 1e-15 S or lower.
     - Now, gmin is 1e-15 S in every bench. benches/idac/leakage.sp reads the
       off-state leakage again with gmin at 1e-16 S, and the row leakage_gmin
       holds the change within 1 %. In ``make signoff`` on commit 1dc849c
       the leakage is 0.228 nA at ff 85 C and moves by -0.27 %, and it is
       within 0.001 % of 255 times one extracted off unit's current (row
       leakage_hand).
   * - R8
     - With sigma_u of 0.75 % the expected level-8 figure is 2.64 % with a
       standard error of 0.28 %, so about one fixed-seed draw in ten misses
       3 %. The 40-seed probe table also ranked 16.8 um2 ahead of 23.8 um2,
       which is against the scaling of the kit.
     - medium
     - sigma_u is bounded at 0.63 % and is estimated with 200 seeds or more.
       W 0.5 um with L 2 x 20 um gives 0.61 % over 200 seeds.
     - Now, ``make mc-unit RUNS=200`` estimates sigma_u of the extracted unit
       against the 0.63 % bound (doc/unit.md), and ``make mc RUNS=200`` on
       the extracted DAC reads 2.105 % for level 8 (magnitude of the mean plus
       3 sigma) with a sigma of 0.575 %, 5 % above sigma_u x sqrt(254/255)
       (Levels of the current DAC tiars_idac, section 6). A repeat of the
       ratio rows with a new seed is not run.
   * - R9
     - A straight stack of 42.9 um at 1.4 um pitch, placed in 3 rows of 91,
       needs 192 ring sites (11,520 um2) and a box of 31,400 um2, which is
       more than the 30000 um2 that the specification allows.
     - medium
     - The mirror is folded into two strips, for a site of about 2.6 um x
       22.5 um, in an array of 8 x 34. This needs 88 ring sites and about
       24,500 um2.
     - Now, the row area reads the bounding box of tiars_idac, 25,031 um2 in
       ``make signoff`` on the working tree of the commit that brought the
       drift bench, against the 30,000 um2 limit.
   * - R10
     - At tt 27 C the planned direct measurement ramps 100 pF from 0.2 V to
       0.7 V. The 255 cascodes place about 29 fF between OUT and VBP, a node of
       about 240 kOhm and 42 pF (10 us), so each unit that is on loses current
       during the ramp. Level 8 reads 25.423 uA against 25.499 uA from .op
       (-0.30 %), and level 7 is off by -0.23 %. An added 0.1 pF of strap
       coupling gives -0.93 %, and 0.3 pF gives -2.17 % and stretches the 3 to
       0 step from 28 us to 50 us.
     - high
     - The capacitor scales with the level (about 40 pF x 2^k) so that each
       ramp lasts 200 us or more, and C_OUT comes from an AC run at 1 MHz or
       above (0.007 % left by hand calculation). A VDD shield runs between VBP
       and OUT in the layout. The VBC pin of the unit allows a filtered copy of
       VBP for the output cascodes if the extracted coupling calls for it.
     - Now, the unit carries a metal 1 VDD shield between the mirror gates and
       the metal 2 stripes above them, and its extracted wiring puts 9 aF
       between OUT and VBP (pex of tiars_unit_cs in ``make signoff``). The
       direct measurement scales its capacitor with the level, and every
       level agrees with the levels bench within 0.062 % (``make direct``). The bench ``wiring`` prints the extracted wiring
       capacitance between OUT and IREF of tiars_idac for the stretch row
       out_iref_wiring, 56.14 fF in ``make signoff`` on commit 1dc849c.
       ``make coupling`` reads the same capacitance from an AC run at 1 MHz
       on the extraction (85.14 fF) and on the schematic (28.76 fF), and the
       difference of 56.38 fF agrees with the netlist within 0.43 %. The
       settling bench reads 37.2 us for the slowest of the bench's steps (3 to 0
       at tt).
   * - R11
     - At level 0 and ff 125 C, the 254 off units keep their cascodes on, so
       the junction leakage of each switch drain and cascode source (18.8 pA)
       reaches OUT next to the 11.5 pA of the cascode drain, 31.2 pA per off
       unit. Level 0 reads 107.9 nA and the level-8 ratio is -7.7 %. No
       binding row sees it, because the ratio rows run at tt and the leakage
       row runs with EN low at ff 85 C (0.30 nA). A longer or hvt switch does
       not help.
     - medium
     - The switch drain and cascode source share one uncontacted diffusion, the
       OUT junction is kept small, a project stretch row prints level 0 and the
       ratios at ff 125 C, and the datasheet states the error. Tying the
       cascode gates of off units to VDD would close the path fully and is kept
       as a later option.
     - Now, the unit layout merges the switch drain and cascode source into one
       uncontacted diffusion and keeps the OUT junction at 1 um x 0.265 um. The
       stretch rows hot_level0 and hot_ratio_worst print level 0 and the worst
       ratio at ff 125 C (105.98 nA and -6.01 % in ``make signoff`` on commit
       1dc849c). One extracted off unit leaks 23.5 pA into OUT there, and the
       compliance bench holds the level-0 change at ff 125 C, 0.0309 %,
       within 0.32 % of the on unit's change plus 254 off units' (row
       compliance_hand). benches/idac/drift.sp runs every level at tt from -40 C
       to 125 C in one run, and the stretch row ratio_drift reads level 8's
       -5.59 % at 125 C, against less than 0.09 % at every level from -40 C
       to 75 C. The row drift_hand holds level 0's change from 27 C to
       125 C, 5.926 nA, within 20 % of the on unit's change plus 254 off
       units' (within 0.00003 % in ``make signoff`` on the working tree of
       the commit that brought the bench; Levels of the current DAC
       tiars_idac, section 10).

2. Finding from a later reading
===============================

One further case was found on a later reading of the plan, with no
simulation run for it. The centroid check can pass while the wired segments
are one-sided, and the table below lists it in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - cc_array writes the segment into each instance name, and the strap
       tiler wires the gate lines separately. A check that groups units by
       instance name passes a strap fault that walks the 191 S7 and S8 sites in
       scan order and wires the first 127 to G8 and the last 64 to G7. The
       names stay symmetric, LVS passes because all units are identical and the
       counts are right, and extraction sees no gradient, so each ratio row
       passes. On silicon, level 7 then takes the whole process gradient.
     - high
     - The centroid check takes the segment of each unit from the extracted
       net on its switch gate, not from its instance name. The strap fault is
       added as a planted case that the centroid check must fail.
     - Now, the centroid check takes each unit's segment from the net on its
       G pin in Magic's extraction of the strapped array (``make centroid``),
       and a test feeds it names and wiring that disagree. The planted fault
       strap_scan_order wires the S7 and S8 sites in scan order. LVS still
       matches, and in ``make signoff`` the centroid check catches it with S7
       at 1.828 and 2.625 site pitches off in x and y.

3. Finding from the review of the straps
========================================

The straps, decoder and top cell were added to the plan after the unit had
been signed off, and one reviewer worked cases through them in Magic and
ngspice. The table below lists the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R12
     - The G0 line of the row that holds the single S0 unit is a metal 3 line
       of 93.6 um. While metal 3 is etched it reaches only that one switch
       gate of 0.21 um2, because the join to the decoder's diffusion is made
       later in metal 4. Its sidewall is about 159 um2, a ratio of 756
       against the kit's metal 3 limit of 400, as Magic's antennacheck
       reported on one strapped site. G1 fails the same way, and G2 to G4 and
       GR fail in any row where they serve one unit. signoff does not judge
       antennas, so CI would stay green, and the exposed gate is the switch of
       S0, the denominator of every ratio.
     - medium
     - Every gate line and GR of every row ends in a tie-down beyond the dummy
       border, the drain of an off pfet_01v8 with its gate and source on VDD
       (tiars_tiedown), which extracts cleanly with wire resistance. The
       project runs Magic's antenna check on the core as its own check, with a
       planted case that removes one tie-down.
     - Now, ``make antenna`` runs Magic's antenna check on tiars_idac_core
       and finds no violation. Its tests pass a strapped site with its
       tie-down and fail the same site without it at a ratio of 756. The
       planted fault tiedown_removed deletes the tie-down of the G0 line in
       the row of S0, and in ``make signoff`` the antenna check catches it at
       a ratio of 764. The check of the top cell comes with the top cell.

4. Findings from the review of the sign-off extraction
======================================================

The plan extracted the top cell with wire resistance. Measured in single
runs on this machine, one run of the levels smoke deck then takes about
115 s on one core against about 10 s on the capacitance extraction, because
each of about 700 Newton iterations factors a matrix of 6,242 nodes, 36,764
resistors and 10,677 capacitors. The ratio rows need 40 samples, and the
planted fault k7_widened runs them again on one core, so CI could not end
within 60 minutes. The change puts the top cell's sign-off on the
capacitance extraction (``extraction = "c"`` in signoff/idac.toml) and keeps
the RC extraction in ``make smoke``, which holds its levels to the
capacitance run. One reviewer, with the requirements, the plan and the
change, worked the DC rows at every corner and the settling steps through
both extractions in ngspice. Where the RC runs converged, every level agreed
within 0.0006 %, the VDD drop across the array was 211 uV to 223 uV with a
spread of 12 uV, and the settling times agreed within 0.1 us. The table
below lists the three findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - X1
     - At ss -40 C and Vout 0.1 V on the RC extraction, Newton, gmin and
       source stepping all fail at levels 3 and 5. ngspice then takes the
       operating point from its transient fallback, notes only that it
       finished, and prints figures. Level 3 reads 4,999.6 nA against
       800.17 nA on the capacitance extraction, with V(IREF) at -0.514 V.
       signoff does not void such a run, and a run at tt never meets the
       case.
     - medium
     - measure/spec.tcl refuses a level whose operating point came from the
       transient fallback, and so does the levels smoke check, so such a run
       fails in place of printing figures. The RC extraction is run at tt
       in ``make smoke``, and at the four row corners in a study outside CI
       (finding X5).
     - Now, the tests feed each script a log in which a level follows
       ngspice's notes of the transient fallback, and both fail. In the
       spec script's case that level is level 3 at 5,174.87 nA, the figure
       of the reviewer's cold start.
   * - X2
     - ``-D extraction=rc`` keeps the configuration's name, so the two smoke
       runs write to one folder and the second empties the first. A
       comparison read after both runs compares the RC run with itself and
       passes at 0.0000 %.
     - medium
     - Each smoke run writes to its own folder (``--out build/smoke/c`` and
       ``build/smoke/rc``), and the comparison requires resistors in the RC
       netlist and none in the other.
     - Now, the tests give the comparison two capacitance netlists and two
       RC netlists, and both fail on the resistor count.
   * - X3
     - The EN-low bound of 2 nA at tt is about 1,000 times the reading of
       1.9 pA. An OUT leak of 0.5 GOhm present only in one extraction would
       add 1.0 nA at tt and pass, and add 1.8 nA at ff 85 C, which takes the
       off-leakage row to 2.03 nA.
     - low
     - The comparison holds the EN-low current of the RC run within 1 pA of
       the capacitance run.
     - Now, the tests pass 0.99 pA and fail 1.01 pA.

At ff 125 C and Vout 0.9 V the reviewer also read an overhead I(VDD) -
I(OUT) of 2.72 uA to 3.76 uA on both extractions, against 1.004 uA at tt.
It does not depend on the change, and the bias row is judged at tt only.
The bias bench traced it to the leakage of the decoder's L 0.15 um pfets,
about 107 nA for each that is off with 1.8 V across it, and the row
overhead_parts holds the overhead to 1 uA plus the decoder and the
tie-downs run alone within 5 % (Compliance, bias, leakage and settling of
the current DAC, section 3.1). The stretch row bias_overhead_hot prints it.


5. Findings from the review of the top cell and the levels bench
================================================================

Probes were run against the built block, each in its own copy, with the
layouts built by ``make``. The table below lists the three findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - X4
     - The centroid check judges each segment alone, within one site pitch
       on each axis, and the pitch in y is 22.65 um. Three exchanges of
       strap wiring that keep every segment's count, so that LVS still
       matches, move S2, S3 and S4 up by 0.5, 0.75 and 0.875 pitch. No
       segment passes the limit, yet the lever of level 4 against level 0
       grows from 11.3 um to 26.9 um, 2.4 times the design's. A single
       exchange that moves S4 by 0.875 pitch in y passes the same way.
     - low
     - None to the rule, because the linear gradient that the design's
       lever can carry before level 8 reaches 3 % is far above any expected
       on a die of this size. The array datasheet states the largest lever
       that the rule admits and its cost at a simulated gradient (Current
       DAC tiars_idac, section 6.1).
     - Now, tests/cases/centroid_s4_lift.map and centroid_lever.map hold
       both cases, and the tests array_centroid_s4_lift and
       array_centroid_lever show that the check passes them, with level 4's
       lever of 0.9375 and 1.1875 pitch in y (array_lever_level4).
       ``make gradient``, which ``make test`` runs, applies linear and bowl
       threshold gradients to the units of a hierarchical extraction and
       holds every level's change within 2 % of the map's prediction, and
       each level's lever within 2 % of the map's. On the working tree of
       the commit that brought it the largest gap was 0.044 %, and a
       gradient of 182 uV/um along y would use up level 8's margin
       (Current DAC tiars_idac, section 2).
   * - X5
     - The RC extraction of tiars_idac at ss -40 C and Vout 0.1 V. Newton,
       gmin and source stepping fail at level 3, and ngspice takes a
       transient operating point and prints 5.0 uA. A .nodeset on IREF, an
       optran start and a dc sweep of the code do not help.
       ``.option rshunt=1e14`` converges at every corner at Vout 0.1 V and
       0.9 V, within 0.005 % of the capacitance run with the same option,
       and draws about 14 pA from OUT at 0.9 V.
     - medium
     - The RC extraction is run again at every row corner in a study outside
       CI (studies/rc_corners.toml), with the same shunt option on both
       extractions, and the open item tiars:signoff:rc_corners stands until
       every figure agrees.
     - Now, measure/rc_compare.tcl holds every figure of the levels,
       compliance, leakage and bias benches at tt, ss -40 C, ff 125 C and
       ff 85 C, and of the settling bench at tt and ss -40 C, to the
       capacitance run, and fails on any transient operating point. In the
       study's run on the working tree of the commit that brought it, every
       level agreed within 0.0025 %. The compliance bench still fell back at
       ss -40 C, level 0 and Vout 0.1 V, the shunts moved the off leakage by
       5.1 pA (-2.34 % at ff 85 C), and the settling step from 2 to 3 at tt
       moved by 1.061 us. These cases stay in the open item (Levels of the
       current DAC tiars_idac, section 3.1).
   * - X6
     - An IREF sink of tens of picofarads, or a step from levels 5 to 8,
       slows the settling, and the user datasheet named neither.
     - low
     - The user datasheet states both (sections 3 and 5.3).
     - None. No bench runs these cases.
