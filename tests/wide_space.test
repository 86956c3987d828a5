# ============================================================================
#  wide_space.test  Spacing beside wide metal, cases and built cells
# ============================================================================

source [file join $root checks wide_space.tcl]

set wide_dir [file join $root build wide_space_test]
file delete -force $wide_dir
file mkdir $wide_dir
set wide_deck [file join $root checks wide_space.drc]

# ----------------------------------------------------------------------------
#  Drawn cases
# ----------------------------------------------------------------------------
# Boxes are {layer x0 y0 x1 y1} in nm, written as KLayout's GDS2 text.

proc gds_text {name boxes {extension txt}} {
    set lines {HEADER 600 {BGNLIB 1/1/2026 0:00:00 1/1/2026 0:00:00} {LIBNAME LIB} {UNITS 0.001 1e-09}
               {BGNSTR 1/1/2026 0:00:00 1/1/2026 0:00:00} "STRNAME $name"}
    foreach box $boxes {
        lassign $box layer x0 y0 x1 y1
        lappend lines BOUNDARY "LAYER $layer" "DATATYPE 0" \
            "XY $x0: $y0" "$x0: $y1" "$x1: $y1" "$x1: $y0" "$x0: $y0" ENDEL
    }
    lappend lines ENDSTR ENDLIB
    set path [file join $::wide_dir $name.$extension]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# a wide line and a narrow one side by side, from x0; the gap is given
proc line_pair {layer x0 wide narrow gap height} {
    set x1 [expr {$x0 + $wide}]
    set x2 [expr {$x1 + $gap}]
    list [list $layer $x0 0 $x1 $height] [list $layer $x2 0 [expr {$x2 + $narrow}] $height]
}

# one pair per rule at a space of the rule plus delta, 100 um apart
set wide_pairs {
    M1.e   8   1000   160  220   2000
    M1.f   8  10500   500  600  12000
    M2.e  10   1000   200  240   2000
    M2.f  10  10500   500  600  12000
    M3.e  30   1000   200  240   2000
    M3.f  30  10500   500  600  12000
    M4.e  50   1000   200  240   2000
    M4.f  50  10500   500  600  12000
    M5.e  67   1000   200  240   2000
    M5.f  67  10500   500  600  12000
    TM2.bR 134 5500  2000 5000  55000
}

proc rule_pairs {delta} {
    set boxes {}
    set expected {}
    set x0 0
    foreach {rule layer wide narrow space height} $::wide_pairs {
        set gap [expr {$space + $delta}]
        lappend boxes {*}[line_pair $layer $x0 $wide $narrow $gap $height]
        lappend expected [list $rule [expr {($x0 + $wide + $gap / 2.0) / 1000}] [expr {$height / 2000.0}]]
        incr x0 100000
    }
    list $boxes $expected
}

proc found_items {report} {
    set items {}
    dict for {rule places} $report {
        foreach place $places {
            lassign $place x y
            lappend items [list $rule [format %.4f $x] [format %.4f $y]]
        }
    }
    lsort $items
}

proc hand_items {expected} {
    lsort [lmap item $expected {
        lassign $item rule x y
        list $rule [format %.4f $x] [format %.4f $y]
    }]
}

proc drc_case {name boxes} {
    widespace::run_cell $::wide_deck [gds_text $name $boxes] [file join $::wide_dir $name.lyrdb]
}

test wide-space-rules-past "5 nm under each rule's space gives one marker per rule, at the gap's centre" -body {
    lassign [rule_pairs -5] boxes expected
    set found [found_items [drc_case rules_past $boxes]]
    expr {$found eq [hand_items $expected] ? "match" : $found}
} -result match

test wide-space-rules-at "each rule's own space gives no marker" -body {
    lassign [rule_pairs 0] boxes expected
    found_items [drc_case rules_at $boxes]
} -result {}

# Width and parallel-run bounds of M5.e, the order of the two lines, and two
# wide lines, which the kit's shielded check does not report
test wide-space-width "two M5 lines 0.39 um wide 0.22 um apart pass, 0.395 um fail" -body {
    set at [line_pair 67 0 390 390 220 2000]
    set past [line_pair 67 100000 395 395 220 2000]
    found_items [drc_case width [concat $at $past]]
} -result {{M5.e 100.5050 1.0000}}

test wide-space-run "wide M5 lines 0.22 um apart with 1.0 um of run pass, 1.005 um fail" -body {
    set boxes [list {67 0 0 1000 2000} {67 1220 1000 2220 3000} \
                    {67 100000 0 101000 2000} {67 101220 995 102220 2995}]
    found_items [drc_case run $boxes]
} -result {{M5.e 101.1100 1.4975}}

test wide-space-order "a narrow line left or right of a wide one fails alike" -body {
    set right [line_pair 67 0 1000 200 220 2000]
    set left [list {67 100000 0 100200 2000} {67 100420 0 101420 2000}]
    found_items [drc_case order [concat $right $left]]
} -result {{M5.e 1.1100 1.0000} {M5.e 100.3100 1.0000}}

test wide-space-both-wide "two wide lines 0.22 um apart give one marker" -body {
    found_items [drc_case both [line_pair 67 0 1000 1000 220 2000]]
} -result {{M5.e 1.1100 1.0000}}

test wide-space-third-line "a line beyond a narrow neighbour of a wide M1 line is shielded" -body {
    set boxes {{8 0 0 10500 12000} {8 10680 0 10840 12000} {8 11020 0 11180 12000}}
    found_items [drc_case third $boxes]
} -result {{M1.e 10.5900 6.0000} {M1.f 10.5900 6.0000}}

# ----------------------------------------------------------------------------
#  Report and known-issue reading
# ----------------------------------------------------------------------------

proc report_text {{items {}} {rules ""}} {
    if {$rules eq ""} { set rules $widespace::rules }
    set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n"
    foreach rule $rules {
        append text "  <category>\n   <name>$rule</name>\n   <description>x</description>\n  </category>\n"
    }
    append text " </categories>\n <items>\n"
    foreach {rule value} $items {
        append text "  <item>\n   <category>'$rule'</category>\n   <cell>T</cell>\n" \
            "   <multiplicity>1</multiplicity>\n   <values>\n    <value>$value</value>\n   </values>\n  </item>\n"
    }
    append text " </items>\n</report-database>\n"
}

proc report_error {text} {
    list [catch {widespace::read_report $text} message] $message
}

set pair_value {edge-pair: (1,2;1,0)/(1.22,0;1.22,2)}

test wide-space-report "a report of one marker reads as its rule and centre" -body {
    found_items [widespace::read_report [report_text [list M5.e $pair_value]]]
} -result {{M5.e 1.1100 1.0000}}

test wide-space-report-rule-missing "a report without a rule's category fails" -body {
    report_error [report_text {} [lrange $widespace::rules 1 end]]
} -result {1 {wide_space: the report has no rule M1.e}}

test wide-space-report-marker "an unreadable marker fails" -body {
    report_error [report_text {M5.e {edge-pair: (1,2;1,0)}}]
} -result {1 {wide_space: unreadable marker 'edge-pair: (1,2;1,0)'}}

test wide-space-report-cut "a report cut short fails" -body {
    report_error [string range [report_text [list M5.e $pair_value]] 0 end-40]
} -result {1 {wide_space: the report is not a whole report database}}

test wide-space-report-rule-unknown "a marker of a rule the report does not list fails" -body {
    report_error [report_text [list M6.e $pair_value]]
} -result {1 {wide_space: an item has the unknown rule 'M6.e'}}

test wide-space-report-empty "an empty file fails" -body {
    report_error ""
} -result {1 {wide_space: the report is not a whole report database}}

test wide-space-report-no-items "a report without an item list fails" -body {
    report_error [regsub {<items>.*</items>} [report_text] {}]
} -result {1 {wide_space: the report has no item list}}

test wide-space-report-open-item "an item that is not closed fails" -body {
    report_error [string map {"</item>\n </items>" " </items>"} [report_text [list M5.e $pair_value M5.e $pair_value]]]
} -result {1 {wide_space: an item is not closed}}

test wide-space-report-multiplicity "an item without a multiplicity fails" -body {
    report_error [regsub {<multiplicity>1</multiplicity>} [report_text [list M5.e $pair_value]] {}]
} -result {1 {wide_space: an item of M5.e has no multiplicity}}

test wide-space-report-multiplicity-zero "an item of multiplicity 0 fails" -body {
    report_error [string map {<multiplicity>1 <multiplicity>0} [report_text [list M5.e $pair_value]]]
} -result {1 {wide_space: an item of M5.e has no multiplicity}}

test wide-space-known "a known issues row reads by name" -body {
    widespace::read_known "# comment\n\nmdac:drc:yc_x/M5.e  wall at 0.21 um\nmdac:spec:other  not ours\n"
} -result {mdac:drc:yc_x/M5.e {wall at 0.21 um}}

test wide-space-known-reason "a row without a reason fails" -body {
    list [catch {widespace::read_known "mdac:drc:yc_x/M5.e\n"} message] $message
} -result {1 {wide_space: known issues line 1 has a name and no reason}}

test wide-space-known-name "a drc row without a rule fails" -body {
    list [catch {widespace::read_known "mdac:drc:yc_x/ wall\n"} message] $message
} -result {1 {wide_space: known issues line 1: 'mdac:drc:yc_x/' is not mdac:drc:CELL/RULE}}

test wide-space-known-cell-only "a drc row with a cell and no rule fails" -body {
    list [catch {widespace::read_known "mdac:drc:yc_x wall\n"} message] $message
} -result {1 {wide_space: known issues line 1: 'mdac:drc:yc_x' is not mdac:drc:CELL/RULE}}

test wide-space-known-twice "a row given twice fails" -body {
    list [catch {widespace::read_known "mdac:drc:yc_x/M5.e a\nmdac:drc:yc_x/M5.e b\n"} message] $message
} -result {1 {wide_space: known issues line 2 repeats mdac:drc:yc_x/M5.e}}

# ----------------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------------

set two_cells [dict create yc_a [dict create M5.e {{3.795 18.055} {13.205 18.055}} TM2.bR {}] \
                           yc_b [dict create M5.e {} TM2.bR {{61.05 20.06}}]]

test wide-space-judge-unknown "a failing rule not in the list fails, in either cell" -body {
    widespace::judge $two_cells {}
} -result {1 {{FAIL mdac:drc:yc_a/M5.e: 2 at (3.795, 18.055), (13.205, 18.055)} {checked yc_a: 2 rules, 2 items} {FAIL mdac:drc:yc_b/TM2.bR: 1 at (61.05, 20.06)} {checked yc_b: 2 rules, 1 items}}}

test wide-space-judge-known "failing rules in the list pass and are printed" -body {
    widespace::judge $two_cells {mdac:drc:yc_a/M5.e r mdac:drc:yc_b/TM2.bR r}
} -result {0 {{KNOWN mdac:drc:yc_a/M5.e: 2 at (3.795, 18.055), (13.205, 18.055)} {checked yc_a: 2 rules, 2 items} {KNOWN mdac:drc:yc_b/TM2.bR: 1 at (61.05, 20.06)} {checked yc_b: 2 rules, 1 items}}}

test wide-space-judge-stale "a listed rule with nothing failing fails" -body {
    lindex [widespace::judge $two_cells {mdac:drc:yc_a/M5.e r mdac:drc:yc_b/TM2.bR r mdac:drc:yc_b/M5.e r}] 0
} -result 1

test wide-space-judge-more "past three markers the rest are counted" -body {
    set cell [dict create yc_a [dict create M5.e {{4 1} {1 1} {3 1} {2 1}}]]
    lindex [widespace::judge $cell {}] 1 0
} -result {FAIL mdac:drc:yc_a/M5.e: 4 at (1, 1), (2, 1), (3, 1) and 1 more}

# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

proc wide_command {args} {
    set status [catch {exec tclsh [file join $::root checks wide_space.tcl] {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

set empty_known [file join $wide_dir known_empty]
set handle [open $empty_known w]
puts $handle "# no rows"
close $handle

test wide-space-command-usage "too few arguments fail" -body {
    lindex [wide_command $empty_known] 0
} -result 1

test wide-space-command-known-missing "a missing known issues file fails" -body {
    wide_command [file join $wide_dir no_such] $wide_dir $wide_dir yc_capunit
} -result [list 1 "wide_space: no known issues file [file join $wide_dir no_such]"]

test wide-space-command-layout-missing "a cell without a layout fails" -body {
    wide_command $empty_known $wide_dir $wide_dir no_such_cell
} -result [list 1 "wide_space: no layout [file join $wide_dir no_such_cell.gds]"]

test wide-space-command-klayout-missing "KLayout missing from PATH fails" -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set status [catch {widespace::run_cell $wide_deck [gds_text path_case {}] [file join $wide_dir path.lyrdb]} message]
    set ::env(PATH) $saved
    list $status [string match "wide_space: KLayout failed on *" $message]
} -result {1 1}

test wide-space-command-garbled "a garbled layout fails" -body {
    set path [file join $wide_dir garbled.gds]
    set handle [open $path w]
    puts $handle "HEADER 600\nBGNLIB\nno layout here"
    close $handle
    lindex [wide_command $empty_known $wide_dir $wide_dir garbled] 0
} -result 1

test wide-space-command-row-cell "a known row for a cell not checked fails" -body {
    set path [file join $wide_dir known_other]
    set handle [open $path w]
    puts $handle "mdac:drc:yc_other/M5.e  kept"
    close $handle
    gds_text clean {} gds
    wide_command $path $wide_dir $wide_dir clean
} -result {1 {wide_space: known issues row mdac:drc:yc_other/M5.e names a cell that was not checked}}

test wide-space-command-row-rule "a known row for a rule the deck does not run fails" -body {
    set path [file join $wide_dir known_rule]
    set handle [open $path w]
    puts $handle "mdac:drc:clean/M6.e  kept"
    close $handle
    gds_text clean {} gds
    wide_command $path $wide_dir $wide_dir clean
} -result {1 {wide_space: known issues row mdac:drc:clean/M6.e names a rule this check does not run}}

# ----------------------------------------------------------------------------
#  Built cells and planted faults
# ----------------------------------------------------------------------------
# Each patch is applied to a copy of lib/ and layout/, which builds its cell
# into the copy's own build/.

proc makefile_cells {} {
    set handle [open [file join $::root Makefile] r]
    set makefile [read $handle]
    close $handle
    if {![regexp {CELLS\s*:=((?:[^\n]*\\\n)*[^\n]*)} $makefile - list]} { error "the Makefile has no CELLS list" }
    string map {\\ ""} $list
}

test wide-space-built "every built cell passes, with the project's known issues" -body {
    set status [catch {exec tclsh [file join $root checks wide_space.tcl] [file join $root KNOWN_ISSUES] \
        [file join $root build gds] [file join $wide_dir built] {*}[makefile_cells] 2>@1} output]
    list $status [llength [regexp -all -inline -line {^checked \S+: 11 rules, 0 items$} $output]] \
         [llength [makefile_cells]]
} -result [list 0 [llength [makefile_cells]] [llength [makefile_cells]]]

proc planted {patch cell} {
    set copy [file join $::wide_dir copy_[file rootname $patch]]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root lib] [file join $::root layout] $copy
    exec patch -p1 -s -d $copy -i [file join $::root tests cases $patch]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec magic -dnull -noconsole -rcfile $rc [file join $copy layout $cell.tcl] </dev/null >/dev/null 2>@1
    set status [catch {exec tclsh [file join $::root checks wide_space.tcl] $::empty_known \
        [file join $copy build gds] [file join $copy reports] $cell 2>@1} output]
    list $status [regexp -all -inline -line {^FAIL .*$} $output]
}

test wide-space-planted-inset "a unit wall 0.21 um from its plate fails M5.e on every side" -body {
    planted wide_space_inset.patch yc_capunit
} -result {1 {{FAIL mdac:drc:yc_capunit/M5.e: 5 at (-4.705, 0), (-2.285, 4.705), (0, -4.705) and 2 more}}}

test wide-space-planted-channel "a 4.92 um AGG channel fails TM2.bR" -body {
    planted wide_space_channel.patch yc_caparray_w12
} -result {1 {{FAIL mdac:drc:yc_caparray_w12/TM2.bR: 1 at (39.05, 25.76)}}}
