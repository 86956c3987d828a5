# ============================================================================
#  wide_space.tcl  Spacing beside wide metal over built cells
# ============================================================================
# tclsh checks/wide_space.tcl KNOWN GDS_DIR REPORT_DIR CELL...
#
# Runs checks/wide_space.drc on each cell and names every rule that fails as
# mdac:drc:CELL/RULE.  A failing name must stand in KNOWN, and a row of KNOWN
# for a checked cell with nothing failing under it must be removed.

namespace eval widespace {
    variable rules {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
    variable shown 3
}

proc widespace::fail {message} {
    return -code error "wide_space: $message"
}

# ----------------------------------------------------------------------------
#  Report of one cell
# ----------------------------------------------------------------------------
# Returns a dict of rule -> list of marker centres {x y}, one per item.

proc widespace::centre {value} {
    set number {-?[0-9.]+(?:e-?[0-9]+)?}
    set point "($number),($number)"
    if {![regexp "^edge-pair: \\($point;$point\\)\[/|\]\\($point;$point\\)\$" $value \
            - x1 y1 x2 y2 x3 y3 x4 y4]} {
        widespace::fail "unreadable marker '$value'"
    }
    list [expr {($x1 + $x2 + $x3 + $x4) / 4.0}] [expr {($y1 + $y2 + $y3 + $y4) / 4.0}]
}

proc widespace::read_report {text} {
    variable rules
    if {![regexp {<report-database>.*</report-database>} $text]} {
        widespace::fail "the report is not a whole report database"
    }
    set found [dict create]
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $text] {
        dict set found $name {}
    }
    foreach rule $rules {
        if {![dict exists $found $rule]} { widespace::fail "the report has no rule $rule" }
    }
    if {![regexp {<items>(.*)</items>} $text - body] && ![regexp {<items/>} $text]} {
        widespace::fail "the report has no item list"
    }
    if {![info exists body]} { set body "" }

    set count 0
    foreach {item} [regexp -all -inline {<item>.*?</item>} $body] {
        incr count
        if {![regexp {<category>'?([^<']*)'?</category>} $item - rule]} {
            widespace::fail "an item has no rule"
        }
        if {![dict exists $found $rule]} { widespace::fail "an item has the unknown rule '$rule'" }
        if {![regexp {<multiplicity>([0-9]+)</multiplicity>} $item - times] || $times < 1} {
            widespace::fail "an item of $rule has no multiplicity"
        }
        set values [regexp -all -inline {<value>[^<]*</value>} $item]
        if {[llength $values] != 1} { widespace::fail "an item of $rule has [llength $values] values" }
        regexp {<value>([^<]*)</value>} [lindex $values 0] - value
        set place [widespace::centre $value]
        for {set k 0} {$k < $times} {incr k} { dict lappend found $rule $place }
    }
    if {$count != [regexp -all {<item>} $body]} { widespace::fail "an item is not closed" }
    return $found
}

# ----------------------------------------------------------------------------
#  Known issues
# ----------------------------------------------------------------------------
# One row per name, then its reason, as in signoff/pending.

proc widespace::read_known {text} {
    set known [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line - name reason]} {
            widespace::fail "known issues line $number has a name and no reason"
        }
        if {![string match mdac:drc:* $name]} { continue }
        if {![regexp {^mdac:drc:[A-Za-z0-9_]+/[A-Za-z0-9.]+$} $name]} {
            widespace::fail "known issues line $number: '$name' is not mdac:drc:CELL/RULE"
        }
        if {[dict exists $known $name]} { widespace::fail "known issues line $number repeats $name" }
        dict set known $name $reason
    }
    return $known
}

# ----------------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------------
# Returns {failed lines}; found is a dict of cell -> report dict.

proc widespace::format_place {place} {
    lassign $place x y
    format "(%g, %g)" [expr {round($x * 1000) / 1000.0}] [expr {round($y * 1000) / 1000.0}]
}

proc widespace::judge {found known} {
    variable shown
    set failed 0
    set lines {}
    dict for {cell report} $found {
        set items 0
        dict for {rule places} $report {
            incr items [llength $places]
            set name mdac:drc:$cell/$rule
            if {[llength $places] == 0} {
                if {[dict exists $known $name]} {
                    set failed 1
                    lappend lines "STALE $name: nothing fails, remove its known issues row"
                }
                continue
            }
            set where [lmap place [lrange [lsort -real -index 0 [lsort -real -index 1 $places]] 0 [expr {$shown - 1}]] {
                widespace::format_place $place
            }]
            set text "$name: [llength $places] at [join $where {, }]"
            if {[llength $places] > $shown} { append text " and [expr {[llength $places] - $shown}] more" }
            if {[dict exists $known $name]} {
                lappend lines "KNOWN $text"
            } else {
                set failed 1
                lappend lines "FAIL $text"
            }
        }
        lappend lines "checked $cell: [dict size $report] rules, $items items"
    }
    list $failed $lines
}

# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

proc widespace::run_cell {deck gds report} {
    set gds [file normalize $gds]
    set report [file normalize $report]
    if {![file readable $gds]} { widespace::fail "no layout $gds" }
    file delete $report
    if {[catch {exec klayout -b -r $deck -rd input=$gds -rd report=$report 2>@1} output]} {
        widespace::fail "KLayout failed on $gds: [lindex [split [string trim $output] \n] end]"
    }
    if {![file readable $report]} { widespace::fail "KLayout wrote no report for $gds" }
    set channel [open $report]
    set text [read $channel]
    close $channel
    widespace::read_report $text
}

proc widespace::main {argv} {
    if {[llength $argv] < 4} {
        widespace::fail "usage: tclsh checks/wide_space.tcl KNOWN GDS_DIR REPORT_DIR CELL..."
    }
    set cells [lassign $argv known_file gds_dir report_dir]
    if {![file readable $known_file]} { widespace::fail "no known issues file $known_file" }
    set channel [open $known_file]
    set known [widespace::read_known [read $channel]]
    close $channel

    foreach name [dict keys $known] {
        regexp {^mdac:drc:([^/]+)/(.*)$} $name - cell rule
        if {$rule ni $widespace::rules} {
            widespace::fail "known issues row $name names a rule this check does not run"
        }
        if {$cell ni $cells} {
            widespace::fail "known issues row $name names a cell that was not checked"
        }
    }

    set deck [file join [file dirname [file normalize [info script]]] wide_space.drc]
    file mkdir $report_dir
    set found [dict create]
    foreach cell $cells {
        dict set found $cell [widespace::run_cell $deck [file join $gds_dir $cell.gds] \
                                  [file join $report_dir $cell.lyrdb]]
    }
    lassign [widespace::judge $found $known] failed lines
    puts [join $lines \n]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {widespace::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
