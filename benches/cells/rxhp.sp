* TIARS res_xhigh_po segment bench: resistance over temperature at 1 uA
* ------------------------------------------------------------------------------
* rxhp.sp    res_xhigh_po segment resistance over temperature
* ------------------------------------------------------------------------------

.option gmin=1e-15 reltol=1e-6 abstol=1e-15

* Head resistance at 25 C from the model card's head equation, with the
* corner's head and poly CD parameters. sw_polycd is in metres while the
* card adds it to a width in um, so it has no effect.
.csparam head_ohms = {188.2 * sw_poly_head_res / (0.35 - 0.056 + 2 * sw_polycd - 0.0672 * (0.69 - 0.35) + 1.41)}

* The card's body tc1 depends on the corner's own sheet resistance.
.csparam sheet_ohms = {sw_sky130_fd_pr__res_xhigh_po_rs}

ia    0 a 1u
xseg  a 0 0 tiars_rxhp_seg
btemp temperature 0 v = temper

.control
set wr_singlescale

* stated coefficients, tnom 25 C
let body_tc1 = -1.47e-3 - 5e-7 * sheet_ohms
let body_tc2 = 2.7e-6
let head_tc1 = -4.3e-4
let head_tc2 = -1.3e-5
let heads = 2 * head_ohms

* at the corner's own temperature
op
let corner_temp = v(temperature)
let r_corner = v(a) / 1u
let dt = corner_temp - 25
let body = r_corner - heads * (1 + head_tc1 * dt + head_tc2 * dt^2)
let r_sim = r_corner / 1e3
let r_stated = (body * (1 + body_tc1 * dt + body_tc2 * dt^2) + heads * (1 + head_tc1 * dt + head_tc2 * dt^2)) / 1e3
echo "r_sim = $&r_sim"
echo "r_stated = $&r_stated"

* one sweep, -40 C to 125 C
dc temp -40 125 1
let r = v(a) / 1u
let dt = v(temperature) - 25
let head_factor = 1 + head_tc1 * dt + head_tc2 * dt^2
let body_factor = 1 + body_tc1 * dt + body_tc2 * dt^2
let body = r[65] - heads
let stated = body * body_factor + heads * head_factor

let r_m40 = r[0] / 1e3
let r_27 = r[67] / 1e3
let r_125 = r[165] / 1e3
let r_heads = heads / 1e3
let r_stated_m40 = stated[0] / 1e3
let r_stated_27 = stated[67] / 1e3
let r_stated_125 = stated[165] / 1e3
let v6_m40 = 6.4u * stated[0]
let v6_27 = 6.4u * stated[67]
let v6_125 = 6.4u * stated[165]
echo "r_m40 = $&r_m40"
echo "r_27 = $&r_27"
echo "r_125 = $&r_125"
echo "r_heads = $&r_heads"
echo "r_stated_m40 = $&r_stated_m40"
echo "r_stated_27 = $&r_stated_27"
echo "r_stated_125 = $&r_stated_125"
echo "v6_m40 = $&v6_m40"
echo "v6_27 = $&v6_27"
echo "v6_125 = $&v6_125"
.endc
.end
