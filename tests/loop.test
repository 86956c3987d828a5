# ============================================================================
#  loop.test  Loop-gain margins and the differential probe
# ============================================================================

source [file join $root bench loop_post.tcl]
source [file join $root tests fixture.tcl]

namespace eval looptest {
    variable pi [expr {acos(-1)}]
}

# Sweep of T(f) = a0 / ((1 + j f/p1)(1 + j f/p2)(1 + j f/p3)), sign -1 for
# a loop with positive feedback, in the form that the deck's wrdata writes
proc looptest::curve {a0 p1 p2 {p3 1e30} {sign 1} {fmax 1e10}} {
    set lines [list " frequency       re              im"]
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {1e3 * pow($fmax / 1e3, $k / 400.0)}]
        set re [expr {$sign * $a0}]
        set im 0.0
        foreach p [list $p1 $p2 $p3] {
            # divide by (1 + j f/p)
            set x [expr {$f / $p}]
            set d [expr {1 + $x * $x}]
            set nre [expr {($re + $im * $x) / $d}]
            set nim [expr {($im - $re * $x) / $d}]
            set re $nre
            set im $nim
        }
        lappend lines [format " %.8e %.8e %.8e" $f $re $im]
    }
    join $lines \n
}

# Crossover and phase margin of the same T by bisection on |T| = 1
proc looptest::exact {a0 p1 p2 {p3 1e30}} {
    set low 1e3
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)) * (1 + pow($f / $p3, 2)))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    set phase [expr {-(atan($f / $p1) + atan($f / $p2) + atan($f / $p3)) * 180 / $looptest::pi}]
    list $f [expr {180 + $phase}]
}

proc looptest::log {{changes {}}} {
    set figures [dict merge {vin_cm 0.40 vo1_cm 0.457 vrep 0.458 vout_cm 0.60 dm_dc 3000 cm_dc 50 cm1_dc 400} $changes]
    set lines {}
    dict for {name value} $figures { lappend lines [format "%s = %.8e" $name $value] }
    join $lines \n
}

proc looptest::report {dm cm cm1 {changes {}}} {
    loop::report [looptest::log $changes] [list dm $dm cm $cm cm1 $cm1]
}

proc looptest::failure {args} {
    if {![catch {looptest::report {*}$args} message]} { return passed }
    lindex [split $message \n] end
}

proc looptest::figure {report name} {
    if {![regexp -line "^$name = (\\S+)\$" $report - value]} { return none }
    return $value
}

# ----------------------------------------------------------------------------
#  Margins against the exact two-pole figures
# ----------------------------------------------------------------------------

test loop-two-pole "crossover and margin of a two-pole loop" -body {
    set curve [looptest::curve 1000 1e5 5e7]
    lassign [looptest::exact 1000 1e5 5e7] fc pm
    set report [looptest::report $curve $curve $curve]
    list [expr {abs([looptest::figure $report ugf_mhz] - $fc / 1e6) / ($fc / 1e6) < 0.01}] \
         [expr {abs([looptest::figure $report pm_deg] - $pm) < 0.2}] [looptest::figure $report gm_db]
} -result {1 1 none}

test loop-three-pole "a third pole gives a gain margin" -body {
    set curve [looptest::curve 1000 1e5 5e7 3e8]
    lassign [looptest::exact 1000 1e5 5e7 3e8] fc pm
    set report [looptest::report $curve $curve $curve]
    list [expr {abs([looptest::figure $report pm_deg] - $pm) < 0.2}] [expr {[looptest::figure $report gm_db] > 0}]
} -result {1 1}

test loop-cm-order "the smaller common-mode margin, either loop" -body {
    set wide [looptest::curve 1000 1e5 2e8]
    set narrow [looptest::curve 1000 1e5 3e7]
    set first [looptest::report $wide $wide $narrow]
    set second [looptest::report $wide $narrow $wide]
    list [regexp {smaller common-mode margin: cm1 loop} $first] [regexp {smaller common-mode margin: cm loop} $second] \
         [expr {[looptest::figure $first cm_pm_deg] == [looptest::figure $second cm_pm_deg]}] \
         [expr {[looptest::figure $first cm_pm_deg] < [looptest::figure $first pm_deg]}]
} -result {1 1 1 1}

test loop-cm-tie "equal common-mode margins name the output loop" -body {
    set curve [looptest::curve 1000 1e5 5e7]
    regexp {smaller common-mode margin: (\S+) loop} [looptest::report $curve $curve $curve] - which
    set which
} -result cm

set looptest::good [looptest::curve 1000 1e5 5e7]

# ----------------------------------------------------------------------------
#  Curves that give no margin
# ----------------------------------------------------------------------------

test loop-never-crosses "a loop gain that never crosses 0 dB fails" -body {
    looptest::failure [looptest::curve 1e6 1e12 1e13] [looptest::curve 1000 1e5 5e7] [looptest::curve 1000 1e5 5e7]
} -result {loop: the dm loop gain never falls through 0 dB up to 1e+10 Hz}

test loop-starts-low "a loop gain under 0 dB at the first point fails" -body {
    looptest::failure [looptest::curve 1000 1e5 5e7] [looptest::curve 0.5 1e5 5e7] [looptest::curve 1000 1e5 5e7]
} -result {loop: the cm loop starts at -6.02 dB, so it has no crossover}

test loop-positive "a loop with positive feedback at 1 mHz fails on its sign" -body {
    looptest::failure $looptest::good $looptest::good $looptest::good {cm1_dc -120}
} -result {loop: the cm1 loop gain at 1 mHz is -120, so its feedback is positive}

test loop-positive-zero "a loop gain of zero at 1 mHz fails too" -body {
    looptest::failure $looptest::good $looptest::good $looptest::good {dm_dc 0}
} -result {loop: the dm loop gain at 1 mHz is 0, so its feedback is positive}

test loop-sign-missing "a log without a sign figure fails" -body {
    catch {loop::report "vin_cm = 0.4\nvo1_cm = 0.45\nvrep = 0.45\nvout_cm = 0.6\ndm_dc = 1\ncm_dc = 1" [list dm $looptest::good cm $looptest::good cm1 $looptest::good]} message
    set message
} -result {ota: the log has no cm1_dc line}

# ----------------------------------------------------------------------------
#  Operating point and broken files
# ----------------------------------------------------------------------------

test loop-cm-inside "summing-node common mode 9.9 mV low passes" -body {
    looptest::failure $looptest::good $looptest::good $looptest::good {vin_cm 0.3901}
} -result passed

test loop-cm-past "summing-node common mode 10.1 mV low fails" -body {
    looptest::failure $looptest::good $looptest::good $looptest::good {vin_cm 0.3899}
} -result {loop: the input common mode is more than 10.0 mV from its target}

# Each common mode 9.9 mV and 10.1 mV above its target, the first stage
# against the replica (vrep = 0.458 V in looptest::log)
foreach {name key target} {input vin_cm 0.400 first-stage vo1_cm 0.458 output vout_cm 0.600} {
    test loop-cm-$key-above-inside "$name common mode 9.9 mV high passes" -body {
        looptest::failure $looptest::good $looptest::good $looptest::good [list $key [expr {$target + 0.0099}]]
    } -result passed

    test loop-cm-$key-above-past "$name common mode 10.1 mV high fails" -body {
        looptest::failure $looptest::good $looptest::good $looptest::good [list $key [expr {$target + 0.0101}]]
    } -result "loop: the $name common mode is more than 10.0 mV from its target"
}

test loop-missing-figure "a log without vrep fails" -body {
    catch {loop::report "vin_cm = 0.4\nvo1_cm = 0.45\nvout_cm = 0.6\ndm_dc = 1\ncm_dc = 1\ncm1_dc = 1" [list dm $looptest::good cm $looptest::good cm1 $looptest::good]} message
    set message
} -result {ota: the log has no vrep line}

test loop-header "a curve without its header fails" -body {
    looptest::failure [string map {frequency freq} $looptest::good] $looptest::good $looptest::good
} -result {loop: dm does not start with the header 'frequency re im'}

test loop-garbled "a garbled point fails" -body {
    set lines [split $looptest::good \n]
    lset lines 5 " 1.2e+03 4.0#e+02 -2.0e+00"
    string match "loop: cm line 6 is not three numbers: *" \
        [looptest::failure $looptest::good [join $lines \n] $looptest::good]
} -result 1

test loop-order "a sweep that does not rise in frequency fails" -body {
    set lines [split $looptest::good \n]
    set swapped [lreplace $lines 3 4 [lindex $lines 4] [lindex $lines 3]]
    looptest::failure [join $swapped \n] $looptest::good $looptest::good
} -result {loop: dm line 5 does not rise in frequency}

test loop-short "a curve with one point fails" -body {
    set lines [lrange [split $looptest::good \n] 0 1]
    looptest::failure $looptest::good $looptest::good [join $lines \n]
} -result {loop: cm1 holds 1 points, too few for a sweep}

test loop-command-missing "the command fails on a folder without curves" -body {
    set folder [file join $root build loop_test]
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle [looptest::log]
    close $handle
    file delete -force [file join $folder loop_dm.txt]
    list [catch {exec tclsh [file join $root bench loop_post.tcl] $folder} message] [string match "*loop_dm.txt*" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Differential probe against an exact break
# ----------------------------------------------------------------------------
# tests/cases/loop_probe.sp reads a fully differential toy loop with the
# bench's voltage and current injection at the outputs, and again with an
# exact break at its ideal transconductor's input.  Both margins must agree.

test loop-probe "the output probe against an exact break" -body {
    set output [exec ngspice -b [file join $root tests cases loop_probe.sp] 2>@1]
    array unset probe_figure
    foreach name {probe_pm exact_pm probe_fc exact_fc} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output - probe_figure($name)]} { error "no $name in the ngspice output" }
    }
    puts [format "loop probe check: probe %.3f deg at %.3f MHz, exact break %.3f deg at %.3f MHz" \
        $probe_figure(probe_pm) [expr {$probe_figure(probe_fc) / 1e6}] $probe_figure(exact_pm) [expr {$probe_figure(exact_fc) / 1e6}]]
    list [expr {abs($probe_figure(probe_pm) - $probe_figure(exact_pm)) < 0.1}] \
         [expr {abs($probe_figure(probe_fc) - $probe_figure(exact_fc)) / $probe_figure(exact_fc) < 0.001}]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Margin against the step response of the same assembly
# ----------------------------------------------------------------------------
# The loop bench's own deck, with its control block replaced by a transient:
# unit 1 of each side steps its reference by +2 mV and -2 mV, and the 1 GH
# DC paths become 1 Gohm.  For a loop of
# second order the phase margin sets the overshoot and, with the crossover,
# the 10 to 90 % rise time.  The margin from the overshoot must lie within
# 10 deg of the probe's and the rise time within 30 % of the crossover's
# figure, which catches a swapped sign or a factor of 2 in the crossover.

proc looptest::second_order {pm_deg fc_hz} {
    # damping from the margin by bisection on the textbook relation
    set low 0.05
    set high 2.0
    for {set k 0} {$k < 100} {incr k} {
        set zeta [expr {($low + $high) / 2}]
        set root [expr {sqrt(sqrt(1 + 4 * pow($zeta, 4)) - 2 * $zeta * $zeta)}]
        set pm [expr {atan(2 * $zeta / $root) * 180 / $looptest::pi}]
        if {$pm < $pm_deg} { set low $zeta } else { set high $zeta }
    }
    set wn [expr {2 * $looptest::pi * $fc_hz / $root}]
    set overshoot [expr {$zeta < 1 ? exp(-$looptest::pi * $zeta / sqrt(1 - $zeta * $zeta)) : 0.0}]
    set rise [expr {(1 - 0.4167 * $zeta + 2.917 * $zeta * $zeta) / $wn}]
    list $zeta $overshoot $rise
}

proc looptest::margin_from_overshoot {overshoot} {
    set log [expr {log($overshoot)}]
    set zeta [expr {-$log / sqrt($looptest::pi * $looptest::pi + $log * $log)}]
    set root [expr {sqrt(sqrt(1 + 4 * pow($zeta, 4)) - 2 * $zeta * $zeta)}]
    expr {atan(2 * $zeta / $root) * 180 / $looptest::pi}
}

test loop-second-order "the textbook relation at 60 deg" -body {
    lassign [looptest::second_order 60.0 1e6] zeta overshoot rise
    list [format %.3f $zeta] [format %.3f $overshoot] [format %.3f [looptest::margin_from_overshoot $overshoot]]
} -result {0.612 0.088 60.000}

# Folder in the form of the loop bench's run at tt, made once for the tests
# below from the fixture and the cells fresh from signoff extract
proc looptest::bench_run {} {
    variable bench_folder
    if {![info exists bench_folder]} {
        set folder [file join $::root build looptest]
        file delete -force $folder
        file mkdir $folder
        set files [dict create \
            run.log     [fixture::content loop_tt run.out] \
            post.log    [fixture::content loop_tt post.out] \
            run.sp      [fixture::deck loop_tt] \
            cells.spice [fixture::netlist loop_tt]]
        dict for {name text} $files {
            set handle [open [file join $folder $name] w]
            puts -nonewline $handle $text
            close $handle
        }
        set bench_folder $folder
    }
    return $bench_folder
}

test loop-step "phase margin against the step response at tt" -body {
    set folder [looptest::bench_run]
    set post [read [open [file join $folder post.log]]]
    regexp -line {^pm_deg = (\S+)} $post - pm
    regexp -line {^ugf_mhz = (\S+)} $post - fc
    set deck [read [open [file join $folder run.sp]]]
    set deck [string range $deck 0 [expr {[string first ".control" $deck] - 1}]]
    set deck [string map {"Xsp1p  botp1 vrefp" "Xsp1p  botp1 stepp" "Xsn1n  botn1 vrefn" "Xsn1n  botn1 stepn"} $deck]
    # The 1 GH DC paths carry no DC current, so 1 Gohm gives the same operating
    # point, and the transient's first step fails on the inductors at times.
    set deck [regsub -all -line {^L(\S+)(\s+\S+\s+\S+\s+)1G$} $deck {R\1\21G}]
    append deck "Vstepp stepp vrefp pulse(0 2m 2n 10p 10p 1 2)\n"
    append deck "Vstepn stepn vrefn pulse(0 -2m 2n 10p 10p 1 2)\n"
    append deck ".control\npre_osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]\n"
    append deck "set num_threads = 1\ntran 10p 25n\nlet out = v(bp) - v(bn)\n"
    append deck "set wr_singlescale\nset wr_vecnames\nwrdata step.txt out\n.endc\n.end\n"
    set handle [open [file join $folder step.sp] w]
    puts $handle $deck
    close $handle
    exec sh -c "cd [file join $folder] && ngspice -b step.sp > step.log 2>&1"
    if {![file exists [file join $folder step.txt]]} {
        set lines [lsearch -all -inline -regexp [split [read [open [file join $folder step.log]]] \n] {(?i)error|fail}]
        error "the step run wrote no step.txt: [join [lrange $lines 0 5] {; }]"
    }

    set times {}
    set values {}
    foreach line [lrange [split [read [open [file join $folder step.txt]]] \n] 1 end] {
        if {[llength $line] != 2} { continue }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    set before {}
    set after {}
    foreach t $times v $values {
        if {$t < 1.9e-9} { lappend before $v }
        if {$t > 22e-9} { lappend after $v }
    }
    set start [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    set final [expr {[tcl::mathop::+ {*}$after] / [llength $after]}]
    set step [expr {$final - $start}]
    set peak 0.0
    set t10 ""
    set t90 ""
    foreach t $times v $values {
        if {$t < 2e-9} { continue }
        set share [expr {($v - $start) / $step}]
        set peak [expr {max($peak, $share)}]
        if {$t10 eq "" && $share >= 0.1} { set t10 $t }
        if {$t90 eq "" && $share >= 0.9} { set t90 $t }
    }
    set overshoot [expr {$peak - 1}]
    lassign [looptest::second_order $pm [expr {$fc * 1e6}]] zeta predicted rise
    set pm_step [looptest::margin_from_overshoot $overshoot]
    set measured_rise [expr {$t90 - $t10}]
    puts [format "loop step check at tt: probe %.2f deg at %.2f MHz; step %.2f mV, overshoot %.2f %% (%.2f %% predicted) gives %.2f deg; rise %.3f ns against %.3f ns" \
        $pm $fc [expr {$step * 1e3}] [expr {$overshoot * 100}] [expr {$predicted * 100}] $pm_step \
        [expr {$measured_rise * 1e9}] [expr {$rise * 1e9}]]
    list [expr {abs($pm_step - $pm) < 10.0}] [expr {abs($measured_rise / $rise - 1) < 0.3}]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Common-mode margin against a second break
# ----------------------------------------------------------------------------
# At tt the first-stage loop (cm1, 78.5 deg) has a smaller margin than the
# output loop (cm, 89.6 deg), so cm_pm_deg is the margin of cm1.  That loop
# is broken a second time where it enters the common-mode sense pair: in a
# copy of the bench's cells the gates of the PMOS devices on X1 and X2 of
# the extracted op-amp move to nets of their own, and the same voltage and
# current injections are made there on both sides at once.  Every signal of
# the loop passes both breaks, so the margin must agree within 2 deg and the
# crossover within 5 %.  The output loop lies 11 deg and 37 % away.  The
# run is one operating point and two sweeps over three decades on the
# extracted cells, about 50 s of one core.  The bench's own figures, deck
# and cells come from its fixture (tests/cases/loop_tt) and signoff extract.

# Cells of the bench with the sense-pair gates of yc_ota on the new ports
# X1L and X2L, and X1 and X2 brought out beside them
proc looptest::break_cells {text} {
    set lines {}
    set inside 0
    set header 0
    set moved {x1 0 x2 0}
    foreach line [split $text \n] {
        set words [string tolower $line]
        if {[regexp -nocase {^\.subckt\s+yc_ota\s} $line]} {
            set inside 1
            set header 1
        } elseif {$header && ![string match +* $line]} {
            lappend lines "+ X1 X2 X1L X2L"
            set header 0
        }
        if {$inside && [string match x* $words] && [lindex $words 5] eq "sg13_lv_pmos" \
                && [lindex $words 2] in {x1 x2}} {
            set side [lindex $words 2]
            dict incr moved $side
            set line [join [lreplace [regexp -all -inline {\S+} $line] 2 2 ${side}l]]
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0 }
        lappend lines $line
    }
    if {[dict get $moved x1] == 0 || [dict get $moved x1] != [dict get $moved x2]} {
        error "the op-amp has [dict get $moved x1] and [dict get $moved x2] sense devices on X1 and X2"
    }
    join $lines \n
}

proc looptest::break_deck {deck} {
    set deck [string range $deck 0 [expr {[string first ".control" $deck] - 1}]]
    if {[regsub -line {^\.include cells\.spice$} $deck {.include cells_break.spice} deck] != 1} {
        error "the bench deck does not include cells.spice once"
    }
    if {[regsub -line {^(Xota[ \t].*\S)[ \t]+yc_ota[ \t]*$} $deck {\1 x1d x2d x1l x2l yc_ota} deck] != 1} {
        error "the bench deck does not hold exactly one Xota line"
    }
    append deck [join {
        "Vbs1 x1l x1d dc 0 ac 0"
        "Vbs2 x2l x2d dc 0 ac 0"
        "Ibs1 0 x1l dc 0 ac 0"
        "Ibs2 0 x2l dc 0 ac 0"
        ".control"
    } \n] \n
    append deck "pre_osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]\n"
    append deck [join {
        "set num_threads = 1"
        "set wr_singlescale"
        "set wr_vecnames"
        "op"
        "alter vbs1 ac = 0.5"
        "alter vbs2 ac = 0.5"
        "ac dec 40 1meg 1g"
        "let vb = v(x1l) + v(x2l)"
        "let tv = (1 - vb) / vb"
        "alter vbs1 ac = 0"
        "alter vbs2 ac = 0"
        "alter ibs1 ac = 0.5"
        "alter ibs2 ac = 0.5"
        "ac dec 40 1meg 1g"
        "let ib = -(i(vbs1) + i(vbs2))"
        "let ti = -ib / (ib + 1)"
        "let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)"
        "let re = real(t)"
        "let im = imag(t)"
        "wrdata break_cm1.txt re im"
        ".endc"
        ".end"
    } \n]
}

# {loop margin crossover_mhz} of the smaller common-mode margin in a post log
proc looptest::cm_figures {post} {
    if {![regexp -line {^smaller common-mode margin: (\S+) loop$} $post - which]} {
        error "the post log names no smaller common-mode margin"
    }
    if {![regexp -line "^$which loop: .* crossover (\\S+) MHz, phase margin \\S+ deg\$" $post - crossover]} {
        error "the post log has no crossover of the $which loop"
    }
    list $which [looptest::figure $post cm_pm_deg] $crossover
}

proc looptest::text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc looptest::cm_break {folder} {
    lassign [looptest::cm_figures [looptest::text [file join $folder post.log]]] which margin crossover
    set handle [open [file join $folder cells_break.spice] w]
    puts $handle [looptest::break_cells [looptest::text [file join $folder cells.spice]]]
    close $handle
    set handle [open [file join $folder break.sp] w]
    puts $handle [looptest::break_deck [looptest::text [file join $folder run.sp]]]
    close $handle
    file delete [file join $folder break_cm1.txt]
    set status [catch {exec sh -c "cd [file join $folder] && ngspice -b break.sp > break.log 2>&1"}]
    if {$status || ![file exists [file join $folder break_cm1.txt]]} {
        set lines [lsearch -all -inline -regexp [split [looptest::text [file join $folder break.log]] \n] {(?i)error|fail}]
        error "the break run wrote no break_cm1.txt: [join [lrange $lines 0 5] {; }]"
    }
    set curve [looptest::text [file join $folder break_cm1.txt]]
    set figures [loop::margins [loop::curve $curve cm1_break] cm1_break]
    set pm [dict get $figures pm_deg]
    set fc [expr {[dict get $figures ugf_hz] / 1e6}]
    puts [format "cm loop break check at tt: bench %s loop %.2f deg at %.3f MHz; sense-pair break %.2f deg at %.3f MHz" \
        $which $margin $crossover $pm $fc]
    list $which [expr {abs($pm - $margin) < 2.0}] [expr {abs($fc / $crossover - 1) < 0.05}]
}

test loop-cm-break "cm_pm_deg against a break of the first-stage loop at the sense pair" -body {
    looptest::cm_break [looptest::bench_run]
} -result {cm1 1 1}

test loop-cm-figures "the smaller common-mode margin is read with its own loop's crossover" -body {
    set post "cm loop: 31.3 dB at DC, crossover 16.223 MHz, phase margin 89.56 deg
cm1 loop: 56.9 dB at DC, crossover 25.689 MHz, phase margin 78.54 deg
smaller common-mode margin: cm1 loop
cm_pm_deg = 78.543"
    list [looptest::cm_figures $post] [looptest::cm_figures [string map {"cm1 loop\n" "cm loop\n"} $post]]
} -result {{cm1 78.543 25.689} {cm 78.543 16.223}}

test loop-break-cells "the sense pair moves to its own nets on both sides, and an op-amp without one fails" -body {
    set cells ".subckt yc_ota INP INN
+ VDD VSS
X1 cmd x1 cmt VDD sg13_lv_pmos w=1.6u l=1u
X2 cmt x2 cmd VDD sg13_lv_pmos w=1.6u l=1u
X3 OUTP x1 a_1# VSS sg13_lv_nmos w=2u l=0.5u
.ends"
    set moved [looptest::break_cells $cells]
    list [lindex [split $moved \n] 2] [lrange [split $moved \n] 3 5] \
         [catch {looptest::break_cells [string map {" x2 " " vref "} $cells]} message] $message
} -result {{+ X1 X2 X1L X2L} {{X1 cmd x1l cmt VDD sg13_lv_pmos w=1.6u l=1u} {X2 cmt x2l cmd VDD sg13_lv_pmos w=1.6u l=1u} {X3 OUTP x1 a_1# VSS sg13_lv_nmos w=2u l=0.5u}} 1 {the op-amp has 1 and 0 sense devices on X1 and X2}}


test loop-break-deck "the deck takes the new cells and ports, and one without its Xota line fails" -body {
    set deck "* loop\n.include cells.spice\nXota    sumn sump ap an cmfb cmco cmci vbp ibias 0 vdd 0 yc_ota\n.control\nop\n.endc\n"
    set lines [split [looptest::break_deck $deck] \n]
    list [lrange $lines 1 2] [lsearch -inline $lines "Vbs1 *"] \
         [catch {looptest::break_deck [string map {Xota Xamp} $deck]} message] $message
} -result {{{.include cells_break.spice} {Xota    sumn sump ap an cmfb cmco cmci vbp ibias 0 vdd 0 x1d x2d x1l x2l yc_ota}} {Vbs1 x1l x1d dc 0 ac 0} 1 {the bench deck does not hold exactly one Xota line}}
