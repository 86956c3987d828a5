# ============================================================================
#  wiring.tcl  Top-level wiring capacitance of the MDAC nets
# ============================================================================
# Usage: tclsh scripts/wiring.tcl DIR
# DIR holds flat extractions (scripts/extract.tcl) of yc_mdac3 and of the
# cells that the loop bench assembles.  For each net the capacitance of the
# MDAC's extraction, less that of the cell nets that form it, is the wiring
# that the loop bench adds.  A capacitor between two pieces of one net
# counts for neither.

namespace eval wiring {
    # MDAC net -> {cell net ...} pieces in the loop bench
    variable pieces {
        SUMP  {yc_caparray {TOP_P1 TOP_P2 TOP_P3 TOP_P4 TOP_P5 TOP_P6 TOP_P7 TOP_P8 TOP_P9 TOP_P10}
               yc_ota INN yc_switch_ntop A}
        SUMN  {yc_caparray {TOP_N1 TOP_N2 TOP_N3 TOP_N4 TOP_N5 TOP_N6 TOP_N7 TOP_N8 TOP_N9 TOP_N10}
               yc_ota INP yc_switch_ntop A}
        VOUTP {yc_ota OUTP yc_cmfb OUTP yc_switch_tg B yc_switch_n A}
        VOUTN {yc_ota OUTN yc_cmfb OUTN yc_switch_tg B yc_switch_n A}
        CFP   {yc_caparray {BOT_P9 BOT_P10} yc_switch_tg A yc_switch_n A}
        CFN   {yc_caparray {BOT_N9 BOT_N10} yc_switch_tg A yc_switch_n A}
    }
    variable scale {f 1e-15 a 1e-18 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc wiring::fail {message} {
    error "wiring: $message"
}

proc wiring::value {text} {
    variable scale
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text - number unit]} {
        wiring::fail "capacitor value '$text' is not a number"
    }
    set unit [string tolower [string index $unit 0]]
    if {$unit eq ""} { return [expr {double($number)}] }
    if {![dict exists $scale $unit]} { wiring::fail "capacitor value '$text' has an unknown unit" }
    expr {$number * [dict get $scale $unit]}
}

# Capacitors of a netlist as {a b farad} triples; the file must hold one
# subcircuit of the name given
proc wiring::capacitors {path cell} {
    if {[catch {open $path r} handle]} { wiring::fail "cannot read $path" }
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell\\s" $text]} { wiring::fail "$path holds no subcircuit $cell" }
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^C} $line]} { continue }
        # Magic marks a capacitor to the substrate with a trailing comment
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[llength $words] != 4} { wiring::fail "$path: capacitor line '$line' is not C a b value" }
        lappend result [list [string toupper [lindex $words 1]] [string toupper [lindex $words 2]] \
                             [wiring::value [lindex $words 3]]]
    }
    if {[llength $result] == 0} { wiring::fail "$path holds no capacitor" }
    return $result
}

# Capacitance on a set of nodes that are one net, in farad
proc wiring::on_net {capacitors nodes} {
    set nodes [lmap node $nodes { string toupper $node }]
    set total 0.0
    set found 0
    foreach item $capacitors {
        lassign $item a b farad
        set in_a [expr {$a in $nodes}]
        set in_b [expr {$b in $nodes}]
        if {$in_a || $in_b} { set found 1 }
        if {$in_a != $in_b} { set total [expr {$total + $farad}] }
    }
    if {!$found} { wiring::fail "no capacitor touches [join $nodes {, }]" }
    return $total
}

# Wiring of every net, in fF, as a dict
proc wiring::run {folder} {
    variable pieces
    set mdac [wiring::capacitors [file join $folder yc_mdac3.spice] yc_mdac3]
    set cache [dict create]
    set result [dict create]
    dict for {net parts} $pieces {
        set total [wiring::on_net $mdac [list $net]]
        foreach {cell nodes} $parts {
            if {![dict exists $cache $cell]} {
                dict set cache $cell [wiring::capacitors [file join $folder $cell.spice] $cell]
            }
            set total [expr {$total - [wiring::on_net [dict get $cache $cell] $nodes]}]
        }
        dict set result $net [expr {$total * 1e15}]
    }
    return $result
}

# Nodes of a cell's own shield net that did not join the MDAC's VCM, such as
# xarray.VCM: the shield carries no device, so LVS cannot see it float
proc wiring::stray_shields {path} {
    if {[catch {open $path r} handle]} { wiring::fail "cannot read $path" }
    set text [read $handle]
    close $handle
    set stray {}
    foreach node [regexp -all -inline {\S+\.VCM(?=\s)} $text] {
        if {$node ni $stray} { lappend stray $node }
    }
    return $stray
}

# Nodes that only capacitors touch: metal left floating, which LVS cannot
# see and which leaves the operating point singular
proc wiring::floating_nodes {path cell} {
    if {[catch {open $path r} handle]} { wiring::fail "cannot read $path" }
    set text [read $handle]
    close $handle
    set ports {}
    set capacitive [dict create]
    set driven [dict create]
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^C} $line]} {
            foreach node [lrange $words 1 2] { dict set capacitive $node 1 }
        } elseif {$inside && [regexp {^[XRMD]} $line]} {
            foreach node [lrange $words 1 end-1] {
                if {[string first = $node] < 0} { dict set driven $node 1 }
            }
        }
    }
    if {[llength $ports] == 0} { wiring::fail "$path holds no subcircuit $cell" }
    set floating {}
    foreach node [dict keys $capacitive] {
        if {![dict exists $driven $node] && $node ni $ports} { lappend floating $node }
    }
    lsort $floating
}

if {[info exists argv0] && [file tail $argv0] eq "wiring.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/wiring.tcl DIR"
        exit 2
    }
    if {[catch {wiring::run [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {net femto} $result {
        puts [format "%-6s %8.1f fF" $net $femto]
    }
}
