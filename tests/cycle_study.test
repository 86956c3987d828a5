# ============================================================================
#  cycle_study.test  Decks of the transient settings study
# ============================================================================

namespace eval studytest {
    variable script [file join $root scripts cycle_study.sh]
}

proc studytest::run {args} {
    set status [catch {exec env STUDY_DRY=1 bash $studytest::script {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

proc studytest::deck {name} {
    set handle [open [file join $::root build study ${name}_tt.sp] r]
    set text [read $handle]
    close $handle
    return $text
}

test study-unknown-variant "an unknown variant fails" -body {
    studytest::run nokit settle tt
} -result {1 {cycle_study: unknown variant 'nokit'}}

test study-unknown-bench "an unknown bench fails" -body {
    studytest::run settings loop tt
} -result {1 {cycle_study: unknown bench 'loop'}}

test study-no-corner "a missing corner fails" -body {
    studytest::run start5 residue
} -result {1 {cycle_study: no corner}}

proc studytest::present {bench} {
    set handle [open [file join $::root bench $bench.sp] r]
    set text [read $handle]
    close $handle
    return $text
}

foreach bench {settle supply residue} {
    test study-settings-$bench "the $bench deck of the base commit at the present ceiling, without the start switch" -body {
        lassign [studytest::run settings $bench tt] status
        set text [studytest::deck settings_$bench]
        regexp -line {^tran 0\.05n \S+ 0 (\S+)$} [studytest::present $bench] - ceiling
        set options [regexp -all -inline -line {^\.options .*$} [studytest::present $bench]]
        set carried [regexp -all -inline -line {^\.options .*$} $text]
        list $status [regexp -all -line "^tran 0\\.05n \\S+ 0 $ceiling\$" $text] \
            [regexp -all -line {^Sstart } $text] [regexp -all {0\.25n} $text] \
            [expr {$carried eq $options}] [expr {[string first ".options" $text] < [string first "\n.control" $text]}]
    } -result {0 1 0 0 1 1}

    test study-start5-$bench "the $bench deck of the base commit with the start switch ahead of its clocks" -body {
        lassign [studytest::run start5 $bench tt] status
        set text [studytest::deck start5_$bench]
        set switch [string first "\nSstart " $text]
        set clocks [string first "\n*  Clocks" $text]
        list $status [regexp -all -line {^Sstart  xdut\.cmfb xdut\.vbp hold 0 sstart$} $text] \
            [regexp -all -line {^Vhold } $text] [expr {$switch > 0 && $switch < $clocks}]
    } -result {0 1 1 1}
}

# The base decks run 27 residue conversions, which the present post step
# refuses, so both the supply and the residue study take the base post step.
foreach bench {supply residue} {
    test study-post-$bench "the $bench study runs the post step of the base commit" -body {
        lassign [studytest::run settings $bench tt] status
        set handle [open [file join $::root build study study_settings_${bench}_tt.toml] r]
        set config [read $handle]
        close $handle
        set post [file join $::root build study ${bench}_post_7785d38.tcl]
        set handle [open $post r]
        set sources [regexp -all -inline -line {^source (\S+)$} [read $handle]]
        close $handle
        list $status [regexp -line "^post = \"tclsh build/study/${bench}_post_7785d38\\.tcl\"\$" $config] \
            [expr {[llength $sources] > 0}] [lsort -unique [lmap {- path} $sources {file exists $path}]]
    } -result {0 1 1 1}
}
