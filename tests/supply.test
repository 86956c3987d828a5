# ============================================================================
#  supply.test  Codes and post step of the supply bench
# ============================================================================

source [file join $root bench supply_post.tcl]
source [file join $root tests deck.tcl]

namespace eval supplytest {
    variable vref 0.5
}

# SPICE number with its scale suffix
proc supplytest::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text - mantissa suffix]} {
        error "supplytest: '$text' is not a SPICE number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    expr {$mantissa * [dict get $scale $suffix]}
}

# Text of bench/supply.sp with continuation lines joined
proc supplytest::deck {} {
    set handle [open [file join $::root bench supply.sp] r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " "
}

proc supplytest::param {deck name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $deck - value]} {
        error "supplytest: supply.sp has no .param $name"
    }
    supplytest::number $value
}

# Value of the NCODE PWL at time t, which must not fall on an edge
proc supplytest::code_at {points t} {
    set value [lindex $points 1]
    foreach {time level} $points {
        if {$time <= $t} { set value $level }
    }
    return $value
}

# N of the ideal sub-ADC: thresholds (2k - 9) VREF / 8, k = 1..8
proc supplytest::ideal {vin} {
    set count 0
    for {set k 1} {$k <= 8} {incr k} {
        if {$vin > (2 * $k - 9) * $supplytest::vref / 8.0} { incr count }
    }
    return $count
}

proc supplytest::threshold_distance {vin} {
    set least Inf
    for {set k 1} {$k <= 8} {incr k} {
        set least [expr {min($least, abs($vin - (2 * $k - 9) * $supplytest::vref / 8.0))}]
    }
    return $least
}

# ----------------------------------------------------------------------------
#  Codes of the deck
# ----------------------------------------------------------------------------
# The sine is recomputed at each decision from the deck's parameters, the
# code from the thresholds, and both are held against the NCODE PWL just
# after the decision and just before the next one.

test supply-codes "every code of the deck is the ideal sub-ADC's" -body {
    set deck [supplytest::deck]
    foreach name {period fin vpk first tdec} {
        set $name [supplytest::param $deck $name]
    }
    if {![regexp -line {^Vvin\s+vin\s+0\s+sin\(0 \{vpk\} \{fin\} 0 0 \{first - 360 \* fin \* tdec\}\)\s*$} $deck]} {
        error "supplytest: the Vvin line is not the sine that this test assumes"
    }
    if {![regexp -line {^Vcode\s+ncode\s+0\s+pwl\(([^)]*)\)} $deck - body]} {
        error "supplytest: supply.sp has no NCODE PWL"
    }
    set points [lmap word $body {supplytest::number $word}]
    set pi [expr {acos(-1)}]
    set phase [expr {$first - 360.0 * $fin * $tdec}]
    set rows {}
    for {set k 0} {$k < 10} {incr k} {
        set t [expr {$tdec + $k * $period}]
        set vin [expr {$vpk * sin(2 * $pi * $fin * $t + $phase * $pi / 180.0)}]
        set after [supplytest::code_at $points [expr {$t + 0.5e-9}]]
        set before [supplytest::code_at $points [expr {$t + $period - 0.5e-9}]]
        lappend rows [list [supplytest::ideal $vin] $after $before \
            [expr {[supplytest::threshold_distance $vin] >= 0.020}]]
    }
    return $rows
} -result {{6 6 6 1} {3 3 3 1} {1 1 1 1} {0 0 0 1} {2 2 2 1} {5 5 5 1} {7 7 7 1} {8 8 8 1} {6 6 6 1} {3 3 3 1}}

test supply-thermometer "D1 to D8 are a thermometer code of NCODE" -body {
    set deck [supplytest::deck]
    set levels {}
    for {set k 1} {$k <= 8} {incr k} {
        if {![regexp -line "^Bd$k\\s+d$k\\s+0\\s+v = v\\(ncode\\) > (\\S+) \\? \\{vdd\\} : 0\\s*\$" $deck - level]} {
            error "supplytest: Bd$k is not a comparator on NCODE"
        }
        lappend levels $level
    }
    return $levels
} -result {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5}

test supply-decision "the code is decided on the 50 % point of PH1's fall" -body {
    set deck [supplytest::deck]
    foreach name {period edge gap tdec} {
        set $name [supplytest::param $deck $name]
    }
    format %.3g [expr {($period / 2 - $gap - $edge / 2 - $tdec) * 1e9}]
} -result 0

# ----------------------------------------------------------------------------
#  Post step
# ----------------------------------------------------------------------------

proc supplytest::log {{changes {}}} {
    set figures [dict create idd_ma 0.52 margin_devices 2 margin_tail 110 margin_gain2_c1 70]
    foreach k {3 4 5 6 7 8 9 10} {
        dict set figures vin_cm_$k 0.40
        dict set figures vout_cm_$k 0.60
    }
    set lines [list "Circuit: supply" "conversions_run = 10"]
    dict for {name value} [dict merge $figures $changes] {
        if {$name eq "margin_devices"} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%-20s=  %.6e" $name $value]
        }
    }
    join $lines \n
}

proc supplytest::failure {log} {
    if {![catch {supply::report $log} message]} { return passed }
    lindex [split $message \n] end
}

test supply-passes "a log on its targets passes and prints the margin" -body {
    lindex [split [supply::report [supplytest::log]] \n] end
} -result {margin_min_mv = 70.00}

foreach {name kind target} {vout_cm output 0.60 vin_cm input 0.40} {
    foreach {offset sense} {0.011 above -0.011 below} {
        test supply-$name-off-$sense "$kind common mode 11 mV $sense its target fails" -body {
            supplytest::failure [supplytest::log [list ${name}_10 [expr {$target + $offset}]]]
        } -result "supply: the 10 $kind common mode is more than 10.0 mV from its target"
    }
    foreach {offset sense} {0.009 above -0.009 below} {
        test supply-$name-near-$sense "$kind common mode 9 mV $sense its target passes" -body {
            supplytest::failure [supplytest::log [list ${name}_3 [expr {$target + $offset}]]]
        } -result passed
    }
}

test supply-no-current "a log without idd_ma fails" -body {
    supplytest::failure [regsub -line {^idd_ma .*$} [supplytest::log] ""]
} -result {supply: the log has no idd_ma line}

test supply-garbled-current "a garbled idd_ma fails" -body {
    supplytest::failure [string map {"5.200000e-01" "5.2#e-01"} [supplytest::log]]
} -result {supply: 'idd_ma              =  5.2#e-01' is not 'idd_ma = number'}

test supply-negative-current "a current into VDD fails" -body {
    supplytest::failure [supplytest::log {idd_ma -0.52}]
} -result {supply: idd_ma = -5.200000e-01 is not a current drawn from VDD}

test supply-zero-current "no current at all fails" -body {
    supplytest::failure [supplytest::log {idd_ma 0.0}]
} -result {supply: idd_ma = 0.000000e+00 is not a current drawn from VDD}

test supply-small-current "1 nA drawn from VDD passes" -body {
    supplytest::failure [supplytest::log {idd_ma 1e-6}]
} -result passed

test supply-missing-cm "a lost common-mode line fails" -body {
    supplytest::failure [regsub -line {^vout_cm_9 .*$} [supplytest::log] ""]
} -result {supply: the log has no vout_cm_9 line}

test supply-command-no-log "the command fails without a log" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set ::env(SUPPLY_LOG) [file join $root tests cases no_such.log]
    set ::env(SUPPLY_NETLIST) [file join $root tests cases mdac_margin.spice]
} -body {
    list [catch {exec tclsh [file join $root bench supply_post.tcl]} message] \
        [string match "*no_such.log*" $message]
} -cleanup {
    unset -nocomplain ::env(SUPPLY_LOG) ::env(SUPPLY_NETLIST)
    array set ::env $saved
} -result {1 1}

# The deck prints no margins but a table, which the command reads with the
# netlist: the tail at 90 mV, the cascode at 60 mV, the rest left out
test supply-command-margin "the command takes the op-amp's margins from the table and the netlist" -setup {
    set lines {}
    foreach line [split [supplytest::log] \n] {
        if {![string match margin_* $line]} { lappend lines $line }
    }
    lappend lines \
        "     device n.xdut.x1.nsg13_lv_pm n.xdut.x2.nsg13_lv_nm n.xdut.x3.nsg13_lv_nm" \
        "        vds                   0.3                  0.25                 0.001" \
        "       vdss                  0.21                  0.19                  0.05" \
        "     device n.xdut.x4.nsg13_lv_pm n.xdut.x5.nsg13_lv_nm" \
        "        vds                   0.0                  0.01" \
        "       vdss                  0.05                  0.05"
    set path [file join [tcltest::temporaryDirectory] supply_run.log]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set ::env(SUPPLY_LOG) $path
    set ::env(SUPPLY_NETLIST) [file join $root tests cases mdac_margin.spice]
} -body {
    list [catch {exec tclsh [file join $root bench supply_post.tcl]} message] \
         [lindex [split $message \n] end]
} -cleanup {
    unset -nocomplain ::env(SUPPLY_LOG) ::env(SUPPLY_NETLIST)
    array set ::env $saved
    file delete $path
} -result {0 {margin_min_mv = 60.00}}

# ----------------------------------------------------------------------------
#  Current measure of the deck
# ----------------------------------------------------------------------------
# idd_ma must be the mean of i() of the source on the stage's VDD pin, 1 mA
# for each mA drawn, over whole periods that hold exactly the PH2s of the
# common-mode reads.

proc supplytest::current {path} {
    set cards [deck::cards [deck::read $path]]
    set net [deck::pin $::root $cards yc_mdac3 vdd]
    set source [lindex [deck::driver $cards $net] 0]
    set control [deck::control $cards]
    if {[llength [dict get $control means]] != 1} {
        error "supply: the deck takes [llength [dict get $control means]] means, not one"
    }
    lassign [lindex [dict get $control means] 0] name vector from to
    if {$vector ne "i($source)"} {
        error "supply: $name is the mean of $vector, not of i($source) on the stage's VDD pin"
    }
    if {![dict exists $control lets idd_ma]} {
        error "supply: the deck does not compute idd_ma"
    }
    set scale [deck::evaluate [dict get $control lets idd_ma] [dict create $name -1e-3]]
    if {abs($scale - 1.0) > 1e-9} {
        error [format "supply: idd_ma is %.4g for 1 mA drawn from VDD" $scale]
    }

    lassign [deck::read_times $::root $path yc_mdac3 {}] count first last
    lassign [deck::clock $::root $cards yc_mdac3 ph2 [dict get $control stop]] intervals period
    set inside {}
    set index 0
    foreach interval $intervals {
        incr index
        if {[lindex $interval 0] > $from && [lindex $interval 1] < $to} { lappend inside $index }
    }
    set measured {}
    for {set index $first} {$index <= $last} {incr index} { lappend measured $index }
    set periods [expr {($to - $from) / $period}]
    if {$inside ne $measured || abs($periods - [llength $measured]) > 1e-6} {
        error [format "supply: the mean runs over %.3f periods holding PH2 %s, not the measured PH2 %d to %d" \
                   $periods [join $inside ,] $first $last]
    }
    format "%s of %s, %.3f mA per mA, PH2 %d to %d" $vector $source $scale $first $last
}

proc supplytest::current_patched {patch} {
    set copy [file join [tcltest::temporaryDirectory] supply_copy]
    file delete -force $copy
    file mkdir [file join $copy bench]
    file copy [file join $::root bench supply.sp] [file join $copy bench supply.sp]
    exec patch -s -p1 -d $copy -i [file join $::root tests cases $patch.patch]
    catch {supplytest::current [file join $copy bench supply.sp]} message
    file delete -force $copy
    return $message
}

# Copy of the deck with one line changed or dropped, for a missing input
proc supplytest::current_edited {line replacement} {
    set text [deck::read [file join $::root bench supply.sp]]
    set edited [string map [list $line $replacement] $text]
    if {$edited eq $text} { error "supplytest: supply.sp has no line '$line'" }
    set path [file join [tcltest::temporaryDirectory] supply_edited.sp]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    catch {supplytest::current $path} message
    file delete $path
    return $message
}

test supply-current-source "idd_ma is the mean current of VDD's source over the measured conversions" -body {
    supplytest::current [file join $root bench supply.sp]
} -result {i(vdd) of vdd, 1.000 mA per mA, PH2 3 to 10}

test supply-current-bias "a deck that averages the IBIAS supply fails" -body {
    supplytest::current_patched supply_bias_source
} -result {supply: idd_mean is the mean of i(vbsup), not of i(vdd) on the stage's VDD pin}

test supply-current-halved "a deck that halves the current fails" -body {
    supplytest::current_patched supply_halved
} -result {supply: idd_ma is 0.5 for 1 mA drawn from VDD}

test supply-current-window "a deck that averages seven of the eight conversions fails" -body {
    supplytest::current_patched supply_short_window
} -result {supply: the mean runs over 7.000 periods holding PH2 4,5,6,7,8,9,10, not the measured PH2 3 to 10}

test supply-current-no-mean "a deck without the mean fails" -body {
    supplytest::current_edited "meas tran idd_mean avg i(vdd) from = 200e-9 to = 1000e-9\n" ""
} -result {supply: the deck takes 0 means, not one}

test supply-current-no-figure "a deck that does not compute idd_ma fails" -body {
    supplytest::current_edited "let idd_ma = -idd_mean * 1e3\n" ""
} -result {supply: the deck does not compute idd_ma}

test supply-current-no-source "a deck without a source on VDD fails" -body {
    supplytest::current_edited "Vdd     vdd     0       dc {vdd}\n" ""
} -result {deck: 0 voltage sources drive vdd from ground, not one}

# ----------------------------------------------------------------------------
#  Against a second figure
# ----------------------------------------------------------------------------
# supply_tt.out holds the measured lines of the supply bench at tt on the
# extracted stage (see its header).  The second figure is the op-amp's own
# current, 668.74 uA from `signoff sim signoff/mdac.toml ota --corner tt` on
# the extracted op-amp of the same commit, plus the current of the gates,
# switch drivers and CMFB switches, which supply_split.sh measures on the
# schematic stage with the op-amp on a source of its own
# (supply_split_tt.out).  That run gave the op-amp 674.3 uA in the stage,
# within 1 % of its static figure.  The schematic leaves out the wiring
# that the gates drive, so the sum lies a few percent low.  A ratio inside
# 0.85 to 1.15 still catches a factor of 2 either way, and a reading of the
# 10 uA IBIAS supply.

test supply-hand-current "idd_ma at tt against the op-amp's and the gates' currents" -body {
    set texts {}
    foreach name {supply_tt.out supply_split_tt.out} {
        set handle [open [file join $root tests cases $name] r]
        lappend texts [read $handle]
        close $handle
    }
    lassign $texts log split
    supply::report "$log\nmargin_devices = 1\nmargin_stand_in = 50"
    set idd [oppoint::figure $log idd_ma supply]
    if {![regexp -line {^idd_mean\s*=\s*(\S+)\s} $split - gates]} {
        error "supplytest: supply_split_tt.out has no idd_mean line"
    }
    set estimate [expr {(668.74 - $gates * 1e6) * 1e-3}]
    list [format %.4f $idd] [format %.4f $estimate] \
         [expr {$idd / $estimate > 0.85 && $idd / $estimate < 1.15}]
} -result {0.8135 0.7759 1}
