# ============================================================================
#  read_times.test  Output reads of the MDAC decks against their PH2
# ============================================================================

source [file join $root tests deck.tcl]

namespace eval readtest {
    # The residue deck reads its input as PH1E falls and the reference at
    # t = 0, neither of them an output.
    variable benches {
        settle.sp      {yc_mdac3  {}}
        supply.sp      {yc_mdac3  {}}
        residue.sp     {yc_mdac3  {vdiff vref}}
        cm_recover.sp  {yc_cmfb   {}}
    }
}

# Reads of a deck, checked as those of the bench named
proc readtest::check {path {bench ""}} {
    variable benches
    if {$bench eq ""} { set bench [file tail $path] }
    if {![dict exists $benches $bench]} { error "readtest: $bench is not an MDAC bench" }
    lassign [dict get $benches $bench] cell exempt
    if {[catch {deck::read_times $::root $path $cell $exempt} result]} {
        return [string map [list $path [file tail $path]] $result]
    }
    return $result
}

# Check of a copy of one bench deck with a planted patch applied
proc readtest::patched {deck patch} {
    set copy [file join [tcltest::temporaryDirectory] read_times_copy]
    file delete -force $copy
    file mkdir [file join $copy bench]
    file copy [file join $::root bench $deck] [file join $copy bench $deck]
    exec patch -s -p1 -d $copy -i [file join $::root tests cases $patch.patch]
    set result [readtest::check [file join $copy bench $deck]]
    file delete -force $copy
    return $result
}

# Deck of one yc_cmfb instance, PH2 high from 50.2 to 98.3 ns of each 100 ns
proc readtest::synthetic {control {clock {}}} {
    if {$clock eq ""} {
        set clock "Vph2 ph2 0 pulse(0 \{vdd\} \{period / 2\} 0.2n 0.2n 48.1n \{period\})"
    }
    set text [join [list "Synthetic clock" ".param period = 100n" \
        "Xcmfb outp outn vcm vbp cmfb ph1 ph2 vdd 0 yc_cmfb" $clock \
        ".control" "tran 0.05n 300n" "let out_cm = (v(outp) + v(outn)) / 2" \
        $control ".endc" ".end"] \n]
    set path [file join [tcltest::temporaryDirectory] synthetic.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set result [readtest::check $path cm_recover.sp]
    file delete $path
    return $result
}

# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------
# Count of reads and the first and last PH2 that they fall in

foreach deck [dict keys $readtest::benches] {
    test read-times-[string map {_ -} [file rootname $deck]] "every output read of $deck lies inside its PH2" -body {
        readtest::check [file join $root bench $deck]
    } -result [dict get {
        settle.sp      {7 3 4}
        supply.sp      {16 3 10}
        residue.sp     {215 3 45}
        cm_recover.sp  {21 1 15}
    } $deck]
}

# ----------------------------------------------------------------------------
#  Planted reads
# ----------------------------------------------------------------------------

test read-times-late-settle "a settle read 0.1 ns into the PH2 fall fails" -body {
    readtest::patched settle.sp read_late_settle
} -result {read_times: vin_cm_pos of settle.sp at 448.400 ns lies after PH2 3 starts to fall at 448.300 ns and before PH2 4 is high at 500.200 ns}

test read-times-late-supply "supply reads 0.1 ns into the PH2 fall fail" -body {
    readtest::patched supply.sp read_late_supply
} -result {read_times: vin_cm_3 of supply.sp at 298.400 ns lies after PH2 3 starts to fall at 298.300 ns and before PH2 4 is high at 350.200 ns}

test read-times-late-residue "residue reads 0.1 ns into the PH2 fall fail" -body {
    readtest::patched residue.sp read_late_residue
} -result {read_times: vres_2 of residue.sp at 298.400 ns lies after PH2 3 starts to fall at 298.300 ns and before PH2 4 is high at 350.200 ns}

test read-times-late-recover "the last recovery read 0.1 ns into the PH2 fall fails" -body {
    readtest::patched cm_recover.sp read_late_cm_recover
} -result {read_times: vout_cm of cm_recover.sp at 1498.400 ns lies after PH2 15 starts to fall at 1498.300 ns}

test read-times-early-recover "a recovery read on the PH2 rise fails" -body {
    readtest::patched cm_recover.sp read_early_cm_recover
} -result {read_times: cm_end_1 of cm_recover.sp at 50.100 ns lies before PH2 1 is high at 50.200 ns}

# The reads stay and PH2 moves, so the test follows the deck's own clock.
test read-times-clock-params "a PH2 shortened through .param gap fails" -body {
    readtest::patched supply.sp read_clock_supply
} -result {read_times: vin_cm_3 of supply.sp at 298.200 ns lies after PH2 3 starts to fall at 298.100 ns and before PH2 4 is high at 350.200 ns}

test read-times-clock-pwl "a PH2 shortened in the pwl fails" -body {
    readtest::patched settle.sp read_clock_settle
} -result {read_times: t_end_pos of settle.sp at 448.200 ns lies after PH2 3 starts to fall at 448.100 ns and before PH2 4 is high at 500.200 ns}

# ----------------------------------------------------------------------------
#  Edges of PH2
# ----------------------------------------------------------------------------

test read-times-before-fall "a read 0.01 ns before PH2 starts to fall passes" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.29n"
} -result {1 1 1}

test read-times-past-fall "a read 0.01 ns after PH2 starts to fall fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.31n"
} -result {read_times: a_1 of synthetic.sp at 98.310 ns lies after PH2 1 starts to fall at 98.300 ns and before PH2 2 is high at 150.200 ns}

test read-times-after-rise "a read 0.01 ns after PH2 is high passes" -body {
    readtest::synthetic "meas tran a_2 find out_cm at = 150.21n"
} -result {1 2 2}

test read-times-before-rise "a read 0.01 ns before PH2 is high fails" -body {
    readtest::synthetic "meas tran a_2 find out_cm at = 150.19n"
} -result {read_times: a_2 of synthetic.sp at 150.190 ns lies after PH2 1 starts to fall at 98.300 ns and before PH2 2 is high at 150.200 ns}

test read-times-first-rise "a read before the first PH2 fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 20n"
} -result {read_times: a_1 of synthetic.sp at 20.000 ns lies before PH2 1 is high at 50.200 ns}

test read-times-after-end "a read after the run ends fails" -body {
    readtest::synthetic "meas tran a_3 find out_cm at = 398.2n"
} -result {read_times: a_3 of synthetic.sp at 398.200 ns lies after the run ends}

test read-times-order-a "reads in two PH2s, the later first" -body {
    readtest::synthetic "meas tran a_3 find out_cm at = 298.2n\nmeas tran a_1 find out_cm at = 98.2n"
} -result {2 1 3}

test read-times-order-b "reads in two PH2s, the earlier first" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n\nmeas tran a_3 find out_cm at = 298.2n"
} -result {2 1 3}

# ----------------------------------------------------------------------------
#  Loops and labels
# ----------------------------------------------------------------------------

test read-times-foreach "a foreach loop of reads" -body {
    readtest::synthetic [join {
        "foreach k 1 2 3"
        "  let t_end = $k * 100e-9 - 1.8e-9"
        "  meas tran cm_$k find out_cm at = $&t_end"
        "end"} \n]
} -result {3 1 3}

test read-times-while "a while loop of reads" -body {
    readtest::synthetic [join {
        "let k = 0"
        "while k < 3"
        "  set label = \"$&k\""
        "  let t_end = k * 100e-9 + 98.2e-9"
        "  meas tran cm_$label find out_cm at = $&t_end"
        "  let k = k + 1"
        "end"} \n]
} -result {3 1 3}

test read-times-label-split "reads of one label in two PH2s fail" -body {
    readtest::synthetic "meas tran a_2 find out_cm at = 198.2n\nmeas tran b_2 find out_cm at = 98.2n"
} -result {read_times: the reads labelled 2 of synthetic.sp lie in PH2 2 and 1}

test read-times-label-offset "numbered reads at two offsets from their PH2 fail" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n\nmeas tran a_2 find out_cm at = 298.2n"
} -result {read_times: the numbered reads of synthetic.sp lie at 2 offsets from their PH2}

test read-times-runaway "a while loop that does not end within 1000 turns fails" -body {
    readtest::synthetic "let k = 0\nwhile k < 3\n  let j = k\nend"
} -result {deck: 'while k < 3' runs more than 1000 times}

# ----------------------------------------------------------------------------
#  Decks that cannot be read
# ----------------------------------------------------------------------------

test read-times-no-reads "a deck without reads fails" -body {
    readtest::synthetic "meas tran t_rise when v(ph2) = 0.6 rise = 1"
} -result {read_times: synthetic.sp has no read to check}

test read-times-unknown-meas "a meas of a form that the reader does not know fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at 98.2n"
} -result {deck: 'meas tran a_1 find out_cm at 98.2n' is not a meas that this reader knows}

test read-times-unknown-name "a read time of an unknown vector fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = $&t_end"
} -result {deck: $&t_end is not a number of the control block}

test read-times-waveform-time "a read time that is a waveform fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = out_cm"
} -result {deck: 'out_cm' in 'out_cm' is not a number of the deck}

test read-times-no-end "a loop without end fails" -body {
    readtest::synthetic "foreach k 1 2\n  meas tran a_\$k find out_cm at = 98.2n"
} -result {deck: a loop of the control block has no end}

test read-times-if "an if block fails" -body {
    readtest::synthetic "if 1\n  meas tran a_1 find out_cm at = 98.2n\nend"
} -result {deck: 'if 1' is a control statement that this reader does not run}

test read-times-no-clock "a deck without a PH2 source fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n" "Vph1 ph1 0 dc 0"
} -result {deck: 0 voltage sources drive ph2 from ground, not one}

test read-times-two-clocks "a deck with two PH2 sources fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n" \
        "Vph2 ph2 0 pulse(0 1.2 50n 0.2n 0.2n 48.1n 100n)\nVph2b ph2 0 pulse(0 1.2 50n 0.2n 0.2n 48.1n 100n)"
} -result {deck: 2 voltage sources drive ph2 from ground, not one}

test read-times-short-pulse "a pulse without its period fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n" "Vph2 ph2 0 pulse(0 1.2 50n 0.2n 0.2n 48.1n)"
} -result {deck: pulse(0 1.2 50n 0.2n 0.2n 48.1n) has 6 arguments, not seven}

test read-times-unknown-param "a clock on an unknown parameter fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n" "Vph2 ph2 0 pulse(0 1.2 \{half\} 0.2n 0.2n 48.1n 100n)"
} -result {deck: 'half' in 'half' is not a number of the deck}

test read-times-garbled-pwl "an odd pwl fails" -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n" "Vph2 ph2 0 pwl(0 0 50n 0 50.2n)"
} -result {deck: pwl(0 0 50n 0 50.2n) is not pairs of time and value}

test read-times-unused-exemption "an exempt vector that the deck does not read fails" -setup {
    set saved $readtest::benches
    dict set readtest::benches cm_recover.sp {yc_cmfb {vdiff}}
} -body {
    readtest::synthetic "meas tran a_1 find out_cm at = 98.2n"
} -cleanup {
    set readtest::benches $saved
} -result {read_times: synthetic.sp reads no vdiff, which is exempt}

# ----------------------------------------------------------------------------
#  Start of the CMFB node
# ----------------------------------------------------------------------------
# Sstart ties CMFB to VBP for the operating point only.  Its control must
# sit above the switch threshold at t = 0, fall once, and stay low from
# before the first PH1 fall to the end, or the CMFB loop would be clamped
# during a measured conversion.

proc readtest::start_switch {path} {
    set cards [deck::cards [deck::read $path]]
    set switches [lsearch -all -inline -regexp $cards {^s\S*\s+xdut\.cmfb\s+xdut\.vbp\s}]
    if {[llength $switches] != 1} {
        error "start: [file tail $path] has [llength $switches] switches from xdut.cmfb to xdut.vbp, not one"
    }
    lassign [lindex $switches 0] name - - control reference model
    if {$reference ne "0"} { error "start: $name is not controlled from ground" }
    set models [lsearch -all -inline -regexp $cards "^\\.model\\s+$model\\s+sw\\s"]
    if {[llength $models] != 1} { error "start: no sw model $model for $name" }
    set values [deck::params $cards]
    dict set values vdd 1.2
    if {![regexp {\svt\s*=\s*(\{[^\}]*\}|\S+)} [lindex $models 0] - threshold]} { error "start: $model has no vt" }
    set threshold [deck::evaluate $threshold $values]

    lassign [deck::driver $cards $control] source kind arguments
    set stop [dict get [deck::control $cards] stop]
    if {$kind eq "dc"} {
        set level [deck::evaluate $arguments $values]
        set points [list 0.0 $level $stop $level]
    } else {
        set points [deck::breakpoints $kind $arguments $values $stop]
    }
    lassign [deck::clock $::root $cards yc_mdac3 ph1 $stop] intervals
    set first_fall [lindex $intervals 0 1]
    if {[lindex $points 1] <= $threshold} { error "start: $name is open at t = 0" }
    set open ""
    foreach {time value} $points {
        if {$value <= $threshold && $open eq ""} { set open $time }
        if {$value > $threshold && $open ne ""} {
            error [format "start: %s closes again at %.3f ns" $name [expr {$time * 1e9}]]
        }
    }
    if {$open eq "" || $open >= $first_fall} {
        error [format "start: %s is still closed when PH1 first falls at %.3f ns" $name [expr {$first_fall * 1e9}]]
    }
    format "%s open from %.1f ns, PH1 falls at %.1f ns" $name [expr {$open * 1e9}] [expr {$first_fall * 1e9}]
}

proc readtest::start_edited {deck line replacement} {
    set text [deck::read [file join $::root bench $deck]]
    set edited [string map [list $line $replacement] $text]
    if {$edited eq $text} { error "readtest: $deck has no line '$line'" }
    set path [file join [tcltest::temporaryDirectory] start_$deck]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    catch {readtest::start_switch $path} message
    file delete $path
    return $message
}

foreach deck {settle.sp supply.sp residue.sp} {
    test start-[file rootname $deck] "$deck holds CMFB at VBP only before the first sample" -body {
        readtest::start_switch [file join $root bench $deck]
    } -result {sstart open from 1.2 ns, PH1 falls at 48.3 ns}
}

set readtest::hold "Vhold   hold    0       pwl(0 {vdd} 1n {vdd} 1.2n 0)"

test start-never-opens "a switch held closed through the run fails" -body {
    readtest::start_edited residue.sp $readtest::hold "Vhold   hold    0       dc {vdd}"
} -result {start: sstart is still closed when PH1 first falls at 48.300 ns}

test start-opens-late "a switch that opens after the first PH1 fall fails" -body {
    readtest::start_edited settle.sp $readtest::hold "Vhold   hold    0       pwl(0 {vdd} 48.4n {vdd} 48.6n 0)"
} -result {start: sstart is still closed when PH1 first falls at 48.300 ns}

test start-opens-just-in-time "a switch that opens just before the first PH1 fall passes" -body {
    readtest::start_edited settle.sp $readtest::hold "Vhold   hold    0       pwl(0 {vdd} 48.0n {vdd} 48.2n 0)"
} -result {sstart open from 48.2 ns, PH1 falls at 48.3 ns}

test start-closes-again "a switch that closes in a later conversion fails" -body {
    readtest::start_edited supply.sp $readtest::hold "Vhold   hold    0       pwl(0 {vdd} 1n {vdd} 1.2n 0 300n 0 300.2n {vdd})"
} -result {start: sstart closes again at 300.200 ns}

test start-open-at-zero "a switch open at t = 0 fails" -body {
    readtest::start_edited supply.sp $readtest::hold "Vhold   hold    0       pwl(0 0 1n 0)"
} -result {start: sstart is open at t = 0}

test start-missing "a deck without the start switch fails" -body {
    readtest::start_edited residue.sp "Sstart  xdut.cmfb xdut.vbp hold 0 sstart" ""
} -result {start: start_residue.sp has 0 switches from xdut.cmfb to xdut.vbp, not one}
