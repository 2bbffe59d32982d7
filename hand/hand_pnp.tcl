# ------------------------------------------------------------------------------
# hand_pnp.tcl    pnp unit Vbe and its slope by hand
# ------------------------------------------------------------------------------

namespace eval hand {
    # sky130_fd_pr__pnp_05v5_W0p68L0p68 in libs.tech/combined/continuous
    # models_bjt.spice, nominal device (mm_is = 0):
    #   is  = 1.5075e-18 dkispp / sw_func_rdp, dkispp = 0.92840
    #   nf  = 1.028, tnf1 = 1.972e-6, tnf2 = -8.8e-7
    #   xti = 1.1, eg = 1.2, tref = 30 C
    # sw_func_rdp = sw_rdp / 197 (models_global.spice), with sw_rdp from
    # parameters_res_nom, _high and _low.spice. Of the corner parameters only
    # sw_rdp reaches IS. sw_nw_rs_mult, from the fet files, moves BF and VAF.
    variable pnp_model {
        is         1.39956e-18
        nf         1.028
        tnf1       1.972e-6
        tnf2       -8.8e-7
        xti        1.1
        eg         1.2
        tnom       303.15
    }
    variable pnp_rdp {
        nom   197.0
        high  228.0
        low   166.0
    }

    # k/q as ngspice has it (CONSTKoverQ)
    variable pnp_k_over_q 8.617333262e-5
}

proc hand::pnp_check {name value unit} {
    if {![string is double -strict $value]
            || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "hand: pnp $name '$value' is not a number"
    }
    if {$value <= 0} {
        error "hand: pnp $name $value $unit is not positive"
    }
}

proc hand::pnp_thermal_voltage {kelvin} {
    variable pnp_k_over_q
    pnp_check temperature $kelvin K
    expr {$pnp_k_over_q * $kelvin}
}

# Natural log of IS at the temperature, as ngspice's BJT model scales it
# (tlev = 0). The log avoids underflow far below the model's tnom.
proc hand::pnp_log_saturation_current {kelvin {res nom}} {
    variable pnp_model
    variable pnp_rdp
    pnp_check temperature $kelvin K
    if {![dict exists $pnp_rdp $res]} {
        error "hand: no pnp sw_rdp for res corner '$res'"
    }
    set tnom [dict get $pnp_model tnom]
    set is   [expr {[dict get $pnp_model is] * 197.0 / [dict get $pnp_rdp $res]}]
    set vt   [pnp_thermal_voltage $kelvin]
    expr {log($is) + ($kelvin / $tnom - 1) * [dict get $pnp_model eg] / $vt
          + [dict get $pnp_model xti] * log($kelvin / $tnom)}
}

proc hand::pnp_emission {kelvin} {
    variable pnp_model
    pnp_check temperature $kelvin K
    set dt [expr {$kelvin - [dict get $pnp_model tnom]}]
    expr {[dict get $pnp_model nf]
          * (1 + [dict get $pnp_model tnf1] * $dt + [dict get $pnp_model tnf2] * $dt * $dt)}
}

# Vbe in V at emitter current in A, all of it taken as collector current
proc hand::pnp_vbe {current kelvin {res nom}} {
    pnp_check current $current A
    set log_is [pnp_log_saturation_current $kelvin $res]
    expr {[pnp_emission $kelvin] * [pnp_thermal_voltage $kelvin] * (log($current) - $log_is)}
}

# dVbe/dT in mV/K. With NF = NF(T) the usual (Vbe - EG - XTI Vt) / T becomes
# (Vbe - NF (EG + XTI Vt)) / T + Vbe (dNF/dT) / NF.
proc hand::pnp_slope {current kelvin {res nom}} {
    variable pnp_model
    set vbe [pnp_vbe $current $kelvin $res]
    set nf  [pnp_emission $kelvin]
    set vt  [pnp_thermal_voltage $kelvin]
    set dt  [expr {$kelvin - [dict get $pnp_model tnom]}]
    set nf_slope [expr {[dict get $pnp_model nf]
                        * ([dict get $pnp_model tnf1] + 2 * [dict get $pnp_model tnf2] * $dt)}]
    set slope [expr {($vbe - $nf * ([dict get $pnp_model eg] + [dict get $pnp_model xti] * $vt)) / $kelvin
                     + $vbe * $nf_slope / $nf}]
    expr {$slope * 1000}
}
