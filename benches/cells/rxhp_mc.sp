* TIARS res_xhigh_po segment Monte Carlo deck, filled in by montecarlo/mc_segment.tcl
* ------------------------------------------------------------------------------
* rxhp_mc.sp    fixed-seed mismatch samples of ten segments
* ------------------------------------------------------------------------------

.lib @LIBRARY@ tt_mm
.include @SEGMENT@
.temp 27
.option gmin=1e-15 reltol=1e-6 abstol=1e-15

* ten segments, 1 uA each
i1    0 a1  1u
i2    0 a2  1u
i3    0 a3  1u
i4    0 a4  1u
i5    0 a5  1u
i6    0 a6  1u
i7    0 a7  1u
i8    0 a8  1u
i9    0 a9  1u
i10   0 a10 1u
xs1   a1  0 0 tiars_rxhp_seg
xs2   a2  0 0 tiars_rxhp_seg
xs3   a3  0 0 tiars_rxhp_seg
xs4   a4  0 0 tiars_rxhp_seg
xs5   a5  0 0 tiars_rxhp_seg
xs6   a6  0 0 tiars_rxhp_seg
xs7   a7  0 0 tiars_rxhp_seg
xs8   a8  0 0 tiars_rxhp_seg
xs9   a9  0 0 tiars_rxhp_seg
xs10  a10 0 0 tiars_rxhp_seg

.control
let seed = @FIRST@
let last = @LAST@
while seed <= last
  setseed $&seed
  reset
  op
  echo "sample $&seed $&v(a1) $&v(a2) $&v(a3) $&v(a4) $&v(a5) $&v(a6) $&v(a7) $&v(a8) $&v(a9) $&v(a10)"
  let seed = seed + 1
end
.endc
.end
