# ------------------------------------------------------------------------------
# gate_leakage.tcl    leakage and delay of candidate decoder gates
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl kit.tcl]
source [file join $root measure spec.tcl]

namespace eval gate_study {
    variable root      $::root
    variable folder    [file join $root build gates_study]
    variable results   [file join $root studies gates results.txt]
    variable decoder   [file join $root blocks idac tiars_idac_decoder.spice]
    variable options   ".option gmin=1e-15 reltol=1e-5 abstol=1e-15 itl1=1000"
    variable jobs      2

    # diffusion length each side of a gate, um
    variable diffusion 0.29

    # name: pfet model, pfet L, nfet model, nfet L (um)
    variable candidates {
        c1 {sky130_fd_pr__pfet_01v8     0.15 sky130_fd_pr__nfet_01v8 0.15}
        c2 {sky130_fd_pr__pfet_01v8_hvt 0.15 sky130_fd_pr__nfet_01v8 0.15}
        c3 {sky130_fd_pr__pfet_01v8_hvt 0.15 sky130_fd_pr__nfet_01v8 0.3}
        c4 {sky130_fd_pr__pfet_01v8     0.35 sky130_fd_pr__nfet_01v8 0.3}
        c5 {sky130_fd_pr__pfet_01v8_hvt 0.35 sky130_fd_pr__nfet_01v8 0.5}
        x1 {sky130_fd_pr__pfet_01v8     0.18 sky130_fd_pr__nfet_01v8 0.15}
    }

    # tag: kit corner, temperature (C), supply (V)
    variable corners {
        tt27    {tt 27 1.8}
        ss-40   {ss -40 1.8}
        ff125   {ff 125 1.8}
        ff85    {ff 85 1.8}
        ff125lv {ff 125 1.62}
        ss-40lv {ss -40 1.62}
    }

    # corners run by each deck kind
    variable runs {
        leakage {tt27 ss-40 ff125 ff85}
        decoder {tt27 ss-40 ff125 ff85 ff125lv ss-40lv}
        delay   {tt27 ss-40 ss-40lv}
    }

    # corners shown in each table, in table order
    variable rows {
        leakage  {ff125 ff85 tt27 ss-40}
        decoder  {ff125 ff125lv ff85 tt27 ss-40}
        delay    {ss-40 tt27 ss-40lv}
        overhead {tt27 ss-40 ff125 ff85 ff125lv}
    }

    # reference current, uA
    variable reference 1.0

    # settling tolerance of line A, V
    variable settled 0.001

    variable codes 16
    variable states {
        inv   {0 1}
        nand2 {00 01 10 11}
        nor2  {00 01 10 11}
    }
    variable delays {fall_a rise_a fall_b rise_b fall_c rise_c fall_ci rise_ci}
}

# ==============================================================================
# Gates
# ==============================================================================

# One device with its junction areas and perimeters
proc gate_study::device {name drain gate source body model width length} {
    variable diffusion
    set area [expr {$diffusion * $width}]
    set perimeter [expr {2 * ($width + $diffusion)}]
    format "%s %s %s %s %s %s w=%s l=%s ad=%.4f as=%.4f pd=%.3f ps=%.3f" \
        $name $drain $gate $source $body $model $width $length $area $area $perimeter $perimeter
}

proc gate_study::gates {candidate} {
    variable candidates
    variable diffusion
    lassign [dict get $candidates $candidate] pfet pfet_length nfet nfet_length
    set lines [list \
        "* candidate $candidate: pfet $pfet L $pfet_length, nfet $nfet L $nfet_length" \
        "* widths as the project's cells; ad/as = $diffusion um x W, pd/ps = 2 (W + $diffusion) each side"]

    lappend lines ".subckt tiars_inv A Y VDD VSS"
    lappend lines [device XMN Y A VSS VSS $nfet 0.52 $nfet_length]
    lappend lines [device XMP Y A VDD VDD $pfet 0.84 $pfet_length]
    lappend lines ".ends"

    # series nfets, parallel pfets
    lappend lines ".subckt tiars_nand2 A B Y VDD VSS"
    lappend lines [device XMNA Y A n VSS $nfet 0.84 $nfet_length]
    lappend lines [device XMNB n B VSS VSS $nfet 0.84 $nfet_length]
    lappend lines [device XMPA Y A VDD VDD $pfet 0.84 $pfet_length]
    lappend lines [device XMPB Y B VDD VDD $pfet 0.84 $pfet_length]
    lappend lines ".ends"

    # parallel nfets, series pfets
    lappend lines ".subckt tiars_nor2 A B Y VDD VSS"
    lappend lines [device XMNA Y A VSS VSS $nfet 0.52 $nfet_length]
    lappend lines [device XMNB Y B VSS VSS $nfet 0.52 $nfet_length]
    lappend lines [device XMPA n A VDD VDD $pfet 1.26 $pfet_length]
    lappend lines [device XMPB Y B n VDD $pfet 1.26 $pfet_length]
    lappend lines ".ends" ""
    join $lines \n
}

# ==============================================================================
# Decks
# ==============================================================================

proc gate_study::head {candidate corner title} {
    variable corners
    variable options
    lassign [dict get $corners $corner] kit_corner temperature supply
    join [list \
        "* $title: candidate $candidate, corner $corner ($kit_corner, $temperature C, $supply V)" \
        ".lib [kit::library] $kit_corner" \
        ".temp $temperature" \
        $options \
        ".include gates_$candidate.spice" \
        ".param vdd=$supply" \
        ""] \n
}

# Each gate in each input state alone on its own supply
proc gate_study::leakage {candidate corner} {
    variable states
    set lines [list [head $candidate $corner "gate leakage"]]
    set supplies {}
    dict for {gate inputs} $states {
        foreach input $inputs {
            set supply s${gate}_$input
            set pins [lmap bit [split $input ""] {expr {$bit ? "vdd_1" : "0"}}]
            lappend lines "v$supply $supply 0 {vdd}"
            lappend lines "x$supply [join $pins] y$supply $supply 0 tiars_$gate"
            lappend supplies $supply
        }
    }
    lappend lines "vin1 vdd_1 0 {vdd}"

    lappend lines .control "set numdgt = 6" op
    foreach supply $supplies {
        lappend lines "let $supply = -i(v$supply) * 1e9"
    }
    lappend lines "print [join $supplies]"
    lappend lines quit .endc .end ""
    join $lines \n
}

# Whole decoder on its own supply, outputs unloaded
proc gate_study::decoder {candidate corner} {
    variable decoder
    variable codes
    set lines [list [head $candidate $corner "decoder supply current"]]
    lappend lines ".include $decoder" {*}[split [string trim {
* outputs unloaded, decoder on its own supply, ideal inputs
vdec vdec 0 {vdd}
ven en 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdec en b3 b2 b1 b0 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdec 0 tiars_idac_decoder
.control
set numdgt = 6
let v = @vdec[dc]
op
let dec_off = -i(vdec) * 1e9
print dec_off
alter ven dc = $&v
    }] \n]

    for {set code 0} {$code < $codes} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? {$&v} : "0"}]
            lappend lines "alter vb$bit dc = $level"
        }
        lappend lines op "let dec_k$code = -i(vdec) * 1e9" "print dec_k$code"
    }
    lappend lines quit .endc .end ""
    join $lines \n
}

# G8 driver into 1.3 pF and the on-currents of its devices
proc gate_study::delay {candidate corner} {
    variable candidates
    lassign [dict get $candidates $candidate] pfet pfet_length nfet nfet_length
    set lines [list [head $candidate $corner "gate line driver delay into 1.3 pF"]]
    lappend lines {*}[split [string trim {
vdd vdd 0 {vdd}
* (1) ideal 1 ns ramps (0-100 %) on input A (IDACNO[3]) with B (EN) high
va a 0 pwl(0 0 20n 0 21n {vdd} 600n {vdd} 601n 0)
xa a vdd ya vdd 0 tiars_nand2
cya ya 0 1.3p
* (2) ideal 1 ns ramps on input B (EN) with A high
vb b 0 pwl(0 0 20n 0 21n {vdd} 600n {vdd} 601n 0)
xb vdd b yb vdd 0 tiars_nand2
cyb yb 0 1.3p
* (3) input A driven by an inverter of the same candidate, fed 1 ns ramps
vc c 0 pwl(0 {vdd} 20n {vdd} 21n 0 600n 0 601n {vdd})
xci c ci vdd 0 tiars_inv
xc ci vdd yc vdd 0 tiars_nand2
cyc yc 0 1.3p
* DC on-current of the driving devices at |Vgs| = |Vds| = VDD
vdp dp 0 0
vgp gp 0 0
    }] \n]

    lappend lines [device xpon dp gp vdd vdd $pfet 0.84 $pfet_length]
    lappend lines "vdn dn 0 {vdd}"
    lappend lines [device xnon dn vdd 0 0 $nfet 0.84 $nfet_length]
    lappend lines "vds ds 0 {vdd}"
    lappend lines [device xns1 ds vdd sm 0 $nfet 0.84 $nfet_length]
    lappend lines [device xns2 sm vdd 0 0 $nfet 0.84 $nfet_length]

    lappend lines {*}[split [string trim {
.control
set numdgt = 6
let v = @vdd[dc]
op
let ion_p = abs(i(vdp)) * 1e6
let ion_n = abs(i(vdn)) * 1e6
let ion_ns = abs(i(vds)) * 1e6
print ion_p ion_n ion_ns
let hand_rise = 1.3e-12 * v / 2 / (ion_p * 1e-6) * 1e9
let hand_fall = 1.3e-12 * v / 2 / (ion_ns * 1e-6) * 1e9
let hand_fall_one = 1.3e-12 * v / 2 / (ion_n * 1e-6) * 1e9
print hand_rise hand_fall hand_fall_one
tran 0.02n 1200n 0 0.05n
let h = v / 2
meas tran fall_a trig v(a) val=$&h rise=1 targ v(ya) val=$&h fall=1
meas tran rise_a trig v(a) val=$&h fall=1 targ v(ya) val=$&h rise=1
meas tran fall_b trig v(b) val=$&h rise=1 targ v(yb) val=$&h fall=1
meas tran rise_b trig v(b) val=$&h fall=1 targ v(yb) val=$&h rise=1
meas tran fall_c trig v(ci) val=$&h rise=1 targ v(yc) val=$&h fall=1
meas tran rise_c trig v(ci) val=$&h fall=1 targ v(yc) val=$&h rise=1
meas tran fall_ci trig v(c) val=$&h fall=1 targ v(yc) val=$&h fall=1
meas tran rise_ci trig v(c) val=$&h rise=1 targ v(yc) val=$&h rise=1
let ya_end_low = v(ya)[length(v(ya))-1]
meas tran ya_low find v(ya) at=590n
meas tran ya_high find v(ya) at=1190n
let fall_a_ns = fall_a * 1e9
let rise_a_ns = rise_a * 1e9
let fall_b_ns = fall_b * 1e9
let rise_b_ns = rise_b * 1e9
let fall_c_ns = fall_c * 1e9
let rise_c_ns = rise_c * 1e9
let fall_ci_ns = fall_ci * 1e9
let rise_ci_ns = rise_ci * 1e9
print fall_a_ns rise_a_ns fall_b_ns rise_b_ns fall_c_ns rise_c_ns fall_ci_ns rise_ci_ns ya_low ya_high
quit
.endc
.end
    }] \n] ""
    join $lines \n
}

# Figures each deck kind must print
proc gate_study::names {kind} {
    variable states
    variable codes
    variable delays
    switch -- $kind {
        leakage {
            set names {}
            dict for {gate inputs} $states {
                foreach input $inputs {
                    lappend names s${gate}_$input
                }
            }
            return $names
        }
        decoder {
            set names dec_off
            for {set code 0} {$code < $codes} {incr code} {
                lappend names dec_k$code
            }
            return $names
        }
        delay {
            set names {ion_p ion_n ion_ns hand_rise hand_fall hand_fall_one}
            foreach delay $delays {
                lappend names ${delay}_ns
            }
            return [concat $names ya_low ya_high]
        }
    }
}

proc gate_study::write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Gate files and decks; returns the deck names in run order
proc gate_study::write_decks {} {
    variable folder
    variable candidates
    variable runs
    file delete -force $folder
    file mkdir $folder

    # one thread a run
    write [file join $folder .spiceinit] "set num_threads=1\n"

    set decks {}
    foreach candidate [dict keys $candidates] {
        write [file join $folder gates_$candidate.spice] [gates $candidate]
        dict for {kind corner_tags} $runs {
            foreach corner $corner_tags {
                set deck ${kind}_${candidate}_$corner.sp
                write [file join $folder $deck] [$kind $candidate $corner]
                lappend decks $deck
            }
        }
    }
    return $decks
}

# ==============================================================================
# Runs
# ==============================================================================

# A fixed number of ngspice runs at a time, each writing DECK.log; returns
# the failures
proc gate_study::run_decks {decks} {
    variable folder
    variable jobs
    variable queue $decks
    variable running 0
    variable failures {}

    set here [pwd]
    cd $folder
    while {$running < $jobs && [llength $queue]} {
        start
    }
    while {$running > 0} {
        vwait ::gate_study::running
    }
    cd $here
    return $failures
}

proc gate_study::start {} {
    variable queue
    variable running
    variable failures
    variable output
    while {[llength $queue]} {
        set deck [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {open |[list ngspice -b $deck 2>@1] r} channel]} {
            lappend failures "$deck: ngspice did not start: $channel"
            continue
        }
        fconfigure $channel -blocking 0 -translation binary
        set output($channel) ""
        incr running
        fileevent $channel readable [list gate_study::collect $channel $deck]
        return
    }
}

proc gate_study::collect {channel deck} {
    variable output
    variable queue
    variable running
    variable failures
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    # blocking, so that close gives the exit status
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$deck: ngspice failed: $message"
    }
    write [file rootname $deck].log $output($channel)
    unset output($channel)

    if {[llength $queue]} {
        start
    }
    incr running -1
}

# ==============================================================================
# Logs
# ==============================================================================

# Figures of one log as a dict; appends to the failures
proc gate_study::read_figures {path names failures_name} {
    upvar 1 $failures_name failures

    # The study's decks end with quit, which leaves ngspice's end line out,
    # so every figure they print is required instead.
    lassign [spec::read_log $path 0] text failure
    if {$failure ne ""} {
        lappend failures $failure
        return {}
    }

    # ngspice prints figures after its transient fallback as well
    if {[string match "*Transient op started*" $text]} {
        lappend failures "$path shows ngspice's 'Transient op started' note, so an operating point did not converge"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            lappend failures "$path: [string trim $line]"
        }
    }

    # measure lines repeat a printed figure, so a repeat must agree
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $figures $name] && [dict get $figures $name] ne $value} {
            lappend failures "$path prints $name twice, as [dict get $figures $name] and $value"
        }
        dict set figures $name $value
    }

    set numbers [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend failures "$path lacks the figure $name"
        } elseif {![spec::is_number [dict get $figures $name]]} {
            lappend failures "$path: $name '[dict get $figures $name]' is not a number"
        } else {
            dict set numbers $name [expr {double([dict get $figures $name])}]
        }
    }
    return $numbers
}

# Figures of every deck, as a dict by deck; failures appended
proc gate_study::read_logs {decks failures_name} {
    upvar 1 $failures_name failures
    variable folder
    variable corners
    variable settled
    set logs [dict create]
    foreach deck $decks {
        set kind [lindex [split $deck _] 0]
        set log [file join $folder [file rootname $deck].log]
        set figures [read_figures $log [names $kind] failures]
        dict set logs [file rootname $deck] $figures

        # a supply current into a gate or the decoder flows from the supply
        if {$kind in {leakage decoder}} {
            dict for {name value} $figures {
                if {$value <= 0} {
                    lappend failures "$log: supply current $name = $value is not positive"
                }
            }
        }

        # line A settled
        if {$kind eq "delay" && [dict exists $figures ya_low] && [dict exists $figures ya_high]} {
            set supply [lindex [dict get $corners [lindex [split [file rootname $deck] _] end]] 2]
            if {abs([dict get $figures ya_low]) > $settled
                || abs([dict get $figures ya_high] - $supply) > $settled} {
                lappend failures [format "%s: line A at %.4g V and %.4g V before the edges, not settled" \
                    $log [dict get $figures ya_low] [dict get $figures ya_high]]
            }
        }
    }
    return $logs
}

# ==============================================================================
# Tables
# ==============================================================================

proc gate_study::row {width first values} {
    set text [format "  %${width}s" $first]
    foreach value $values {
        append text [format "%${width}.4g" $value]
    }
    return $text
}

proc gate_study::header {width titles} {
    set text "  "
    foreach title $titles {
        append text [format "%${width}s" $title]
    }
    return $text
}

# Index of the first largest value
proc gate_study::largest {values first last} {
    set best $first
    for {set index $first} {$index <= $last} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# Decoder currents in uA: EN low, then codes 0 to 15
proc gate_study::decoder_currents {figures} {
    variable codes
    set currents [list [expr {[dict get $figures dec_off] / 1e3}]]
    for {set code 0} {$code < $codes} {incr code} {
        lappend currents [expr {[dict get $figures dec_k$code] / 1e3}]
    }
    return $currents
}

proc gate_study::tables {logs} {
    variable candidates
    variable rows
    set lines {}
    dict for {candidate devices} $candidates {
        lassign $devices pfet pfet_length nfet nfet_length
        set pfet [string map {sky130_fd_pr__ ""} $pfet]
        set nfet [string map {sky130_fd_pr__ ""} $nfet]
        lappend lines "Candidate $candidate: $pfet L $pfet_length / $nfet L $nfet_length" ""

        lappend lines "(a) supply leakage of one gate, nA (inputs A B; INV input A)"
        lappend lines [header 10 {corner "INV 0" "INV 1" "NAND 00" "NAND 01" "NAND 10" "NAND 11" \
                                  "NOR 00" "NOR 01" "NOR 10" "NOR 11"}]
        foreach corner [dict get $rows leakage] {
            set figures [dict get $logs leakage_${candidate}_$corner]
            lappend lines [row 10 $corner [lmap name [names leakage] {dict get $figures $name}]]
        }
        lappend lines ""

        lappend lines "(b) whole decoder supply current, uA (outputs unloaded)"
        lappend lines [header 10 {corner "EN0 k0" k0 k1 k2 k3 k4 k5 k6 k7 k8 max0-8 at max9-15 at}]
        foreach corner [dict get $rows decoder] {
            set currents [decoder_currents [dict get $logs decoder_${candidate}_$corner]]
            set off [lindex $currents 0]
            set codes [lrange $currents 1 end]
            set level [largest $codes 0 8]
            set above [largest $codes 9 15]
            set text [row 10 $corner [list $off {*}[lrange $codes 0 8] [lindex $codes $level]]]
            append text [format "%10s%10.4g%10s" k$level [lindex $codes $above] k$above]
            lappend lines $text
        }
        lappend lines ""

        lappend lines "(c) gate line driver (tiars_nand2) into 1.3 pF, ns, input 50 % to output 50 %"
        lappend lines [header 11 {corner "fall A" "rise A" "fall B" "rise B" "fall A/inv" "rise A/inv" \
                                  "Ion p uA" "Ion nn uA" "hand rise" "hand fall"}]
        foreach corner [dict get $rows delay] {
            set figures [dict get $logs delay_${candidate}_$corner]
            set names {fall_a_ns rise_a_ns fall_b_ns rise_b_ns fall_c_ns rise_c_ns ion_p ion_ns hand_rise hand_fall}
            lappend lines [row 11 $corner [lmap name $names {dict get $figures $name}]]
        }
        lappend lines ""
    }
    join $lines \n
}

# Reference plus the decoder's worst of EN low and every code, uA
proc gate_study::overhead {logs} {
    variable candidates
    variable rows
    variable reference
    set text [format "  %-6s" cand]
    foreach corner [dict get $rows overhead] {
        append text [format "%12s" $corner]
    }
    append text "   (uA; 1 uA reference + decoder worst of EN low and codes 0-15)"
    set lines [list $text]
    foreach candidate [dict keys $candidates] {
        set text [format "  %-6s" $candidate]
        foreach corner [dict get $rows overhead] {
            set worst [tcl::mathfunc::max {*}[decoder_currents [dict get $logs decoder_${candidate}_$corner]]]
            append text [format "%12.4f" [expr {$reference + $worst}]]
        }
        lappend lines $text
    }
    join $lines \n
}

# ==============================================================================
# Command line
# ==============================================================================

# Decks run, tables printed and written; returns the exit code
proc gate_study::main {} {
    variable results
    if {[catch {
        set decks [write_decks]
        set failures [run_decks $decks]
        set logs [read_logs $decks failures]
    } message]} {
        puts stderr "gate study failed: $message"
        return 1
    }
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "gate study failed: $failure"
        }
        return 1
    }

    set text "Generated by studies/gates/gate_leakage.tcl; to rerun: tclsh studies/gates/gate_leakage.tcl from the project root.\n\n"
    append text [tables $logs] \n
    append text "Supply overhead at the required corners\n"
    append text [overhead $logs] \n
    write $results $text
    puts -nonewline $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [gate_study::main]
}
