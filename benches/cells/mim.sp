* TIARS MIM unit bench: plate and substrate capacitance from AC runs
* ------------------------------------------------------------------------------
* mim.sp    MIM unit capacitance at 1 MHz
* ------------------------------------------------------------------------------

.option gmin=1e-15

* ==============================================================================
* Top plate driven, bottom plate at AC ground
* ==============================================================================

vtop_a  top_a 0 dc 0 ac 1
vbot_a  bot_a 0 dc 0
xa      top_a bot_a tiars_mim_unit

* ==============================================================================
* Bottom plate driven, top plate at AC ground
* ==============================================================================

vtop_b  top_b 0 dc 0
vbot_b  bot_b 0 dc 0 ac 1
xb      top_b bot_b tiars_mim_unit

.control
set wr_singlescale
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* The sensing source of the held plate carries only the current between
* the plates. The driving source also carries its plate's current to the
* substrate, which is what is left after the plate current is taken off.
let plates   = imag(i(vbot_a)) / omega
let top_sub  = imag(-i(vtop_a)) / omega - plates
let bot_sub  = imag(-i(vbot_b)) / omega - imag(i(vtop_b)) / omega

let mim_c_ff      = plates * 1e15
let mim_top_ff    = top_sub * 1e15
let mim_bottom_ff = bot_sub * 1e15
echo "mim_c = $&mim_c_ff"
echo "mim_top_sub = $&mim_top_ff"
echo "mim_bottom_sub = $&mim_bottom_ff"
.endc
.end
