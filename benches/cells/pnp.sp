* TIARS pnp bench: diode-connected unit fed 1 uA
* ------------------------------------------------------------------------------
* pnp.sp    pnp unit Vbe and its temperature slope
* ------------------------------------------------------------------------------

.option gmin=1e-15 reltol=1e-6 abstol=1e-15 vntol=1e-9

ie    0 e 1u
xq    e 0 0 tiars_pnp_unit

.control
set wr_singlescale

* Vbe at the corner temperature
op
let vbe = v(e)
echo "vbe = $&vbe"

* slope at 27 C, central difference over 26 C to 28 C
dc temp -40 125 1
meas dc vbe_26 find v(e) at=26
meas dc vbe_28 find v(e) at=28
let vbe_slope = (vbe_28 - vbe_26) / 2 * 1000
echo "vbe_slope = $&vbe_slope"
.endc
.end
