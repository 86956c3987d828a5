# ============================================================================
#  spice_xschem.tcl  xschem views of a hierarchical SPICE design netlist
# ============================================================================
# Usage: tclsh scripts/spice_xschem.tcl NETLIST TOP OUTDIR [SYMBOLS]
# Every .subckt of NETLIST becomes OUTDIR/NAME.sch and NAME.sym.  Devices are
# kit MOS and MIM symbols, and every pin is joined by a label at its place,
# so the drawing is a grid without wires.

namespace eval sx {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?[a-zA-Z]*}
    variable header {v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
}
}

proc sx::fail {message} {
    error "spice_xschem: $message"
}

# Cards with continuations joined and comments dropped
proc sx::cards {text} {
    set cards {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} { sx::fail "line $line_number continues nothing" }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $line_number $line]
    }
    return $cards
}

# NAME -> {ports {...} elements {{kind name nets params} ...}}, in file order
proc sx::parse {text} {
    set design [dict create]
    set current ""
    foreach card [sx::cards $text] {
        lassign $card line_number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} { sx::fail "line $line_number opens $words inside $current" }
            set current [lindex $words 1]
            if {[dict exists $design $current]} { sx::fail "line $line_number defines $current twice" }
            dict set design $current [dict create ports [lrange $words 2 end] elements {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} { sx::fail "line $line_number closes no subcircuit" }
            set current ""
        } elseif {[string index $keyword 0] eq "x"} {
            if {$current eq ""} { sx::fail "line $line_number places [lindex $words 0] outside a subcircuit" }
            set nets {}
            set params [dict create]
            set master ""
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_]+)=(\S+)$} $word - key value]} {
                    dict set params [string tolower $key] $value
                } elseif {[dict size $params] > 0} {
                    sx::fail "line $line_number has $word after its parameters"
                } else {
                    lappend nets $word
                }
            }
            set master [lindex $nets end]
            set nets [lrange $nets 0 end-1]
            dict with design $current {
                lappend elements [list [lindex $words 0] $master $nets $params]
            }
        } else {
            sx::fail "line $line_number: '[lindex $words 0]' is not .subckt, .ends or an X card"
        }
    }
    if {$current ne ""} { sx::fail "subcircuit $current has no .ends" }
    return $design
}

# Pin offsets of the kit symbols, in the order of their SPICE nets
proc sx::kit_pins {master} {
    switch -- $master {
        sg13_lv_nmos { return {{20 -30} {-20 0} {20 30} {20 0}} }
        sg13_lv_pmos { return {{20 30} {-20 0} {20 -30} {20 0}} }
        cap_cmim     { return {{0 -30} {0 30}} }
    }
    return ""
}

proc sx::label {x y net count} {
    format "C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" $x $y $count $net
}

proc sx::banner {name text} {
    set title " $name  $text"
    set rule [string repeat = [expr {[string length $title] + 1}]]
    format "T {%s\n%s\n%s} -400 -400 0 0 0.3 0.3 {}" $rule $title $rule
}

# Pins {name x y} of an xschem symbol, in its pin order
proc sx::symbol_pins {path} {
    if {[catch {open $path r} handle]} { sx::fail "no symbol $path" }
    set text [read $handle]
    close $handle
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line - x0 y0 x1 y1 pin]} {
            lappend pins [list $pin [expr {round(($x0 + $x1) / 2.0)}] [expr {round(($y0 + $y1) / 2.0)}]]
        }
    }
    if {[llength $pins] == 0} { sx::fail "symbol $path has no pins" }
    return $pins
}

# Schematic of one subcircuit.  Kit devices take their own symbols, masters
# of this netlist the symbol that this script writes for them, and any other
# master the symbol of that name in the folder symbols.
proc sx::schematic {design name source {symbols ""}} {
    set ports [dict get $design $name ports]
    set lines [list [sx::banner $name.sch "generated from $source"]]
    lappend lines "T {Written by scripts/spice_xschem.tcl from $source, which is the source to edit.} -400 -300 0 0 0.25 0.25 {}"
    set placed {}
    foreach element [dict get $design $name elements] {
        lassign $element instance master nets params
        set pins [sx::kit_pins $master]
        if {$pins ne ""} {
            if {[llength $nets] != [llength $pins]} {
                sx::fail "$instance in $name has [llength $nets] nets, $master needs [llength $pins]"
            }
            set attributes "name=M[string range $instance 1 end]"
            set keys [expr {$master eq "cap_cmim" ? {w l m} : {w l ng m}}]
            foreach key $keys {
                if {![dict exists $params $key]} { sx::fail "$instance in $name has no $key" }
                append attributes "\n$key=[dict get $params $key]"
            }
            append attributes "\nmodel=$master\nspiceprefix=X"
            set symbol [list "C {sg13g2_pr/%s.sym} %d %d 0 0 {%s\n}" $master $attributes]
        } else {
            if {[dict size $params] > 0} { sx::fail "$instance in $name passes parameters to $master" }
            set pins {}
            if {[dict exists $design $master]} {
                set sub_ports [dict get $design $master ports]
                set index 0
                foreach port $sub_ports {
                    lappend pins [list -80 [expr {-20 * ([llength $sub_ports] - 1) + 40 * $index}]]
                    incr index
                }
            } elseif {$symbols ne "" && [file exists [file join $symbols $master.sym]]} {
                # a bus pin such as TOP_P1,TOP_P2 takes one net per name
                set widths {}
                foreach pin [sx::symbol_pins [file join $symbols $master.sym]] {
                    lappend pins [lrange $pin 1 2]
                    lappend widths [llength [split [lindex $pin 0] ,]]
                }
                set port_count [tcl::mathop::+ {*}$widths]
                if {[llength $nets] != $port_count} {
                    sx::fail "$instance in $name has [llength $nets] nets, $master has $port_count ports"
                }
                set grouped {}
                foreach width $widths {
                    lappend grouped [join [lrange $nets 0 [expr {$width - 1}]] ,]
                    set nets [lrange $nets $width end]
                }
                set nets $grouped
            } else {
                sx::fail "$instance in $name uses $master, which is neither a kit device nor a subcircuit here"
            }
            if {[llength $nets] != [llength $pins]} {
                sx::fail "$instance in $name has [llength $nets] nets, $master has [llength $pins] ports"
            }
            set symbol [list "C {%s.sym} %d %d 0 0 {name=%s}" $master $instance]
        }
        lappend placed [list $symbol $pins $nets]
    }

    # six to a row, each row as tall as its tallest symbol's pins, so that
    # no label lands on a pin of the row above or below
    set count 0
    set top 0
    for {set first 0} {$first < [llength $placed]} {incr first 6} {
        set row [lrange $placed $first [expr {$first + 5}]]
        set reach 100
        foreach item $row {
            foreach pin [lindex $item 1] { set reach [expr {max($reach, abs([lindex $pin 1]))}] }
        }
        set y [expr {$top + $reach}]
        set column 0
        foreach item $row {
            lassign $item symbol pins nets
            set x [expr {$column * 300}]
            lassign $symbol template master attribute
            lappend lines [format $template $master $x $y $attribute]
            foreach net $nets pin $pins {
                lassign $pin dx dy
                lappend lines [sx::label [expr {$x + $dx}] [expr {$y + $dy}] $net [incr count]]
            }
            incr column
        }
        set top [expr {$y + $reach + 100}]
    }
    set y [expr {$top + 100}]
    set index 0
    foreach port $ports {
        lappend lines [format "C {iopin.sym} -400 %d 0 0 {name=p%d lab=%s}" [expr {$y + 40 * $index}] [incr index] $port]
    }
    return $lines
}

# Box symbol with every pin on the left, in port order
proc sx::symbol {design name source} {
    set ports [dict get $design $name ports]
    set count [llength $ports]
    set top [expr {-20 * ($count - 1) - 20}]
    set bottom [expr {20 * ($count - 1) + 20}]
    set lines [list "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n}" "V {}" "S {}" "E {}"]
    lappend lines [format "T {%s} -60 %d 0 0 0.3 0.3 {hide=true}" "$name.sym  generated from $source" [expr {$top - 60}]]
    lappend lines "L 4 -60 $top 60 $top {}" "L 4 60 $top 60 $bottom {}" "L 4 -60 $bottom 60 $bottom {}" "L 4 -60 $top -60 $bottom {}"
    set index 0
    foreach port $ports {
        set y [expr {-20 * ($count - 1) + 40 * $index}]
        lappend lines "L 4 -80 $y -60 $y {}"
        lappend lines [format "B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=inout}" [expr {$y - 2.5}] [expr {$y + 2.5}] $port]
        lappend lines "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr index
    }
    lappend lines "T {@symname} 0 [expr {$top - 16}] 0 0 0.2 0.2 {hcenter=true}"
    lappend lines "T {@name} 0 [expr {$bottom + 4}] 0 0 0.2 0.2 {hcenter=true}"
    return $lines
}

proc sx::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc sx::run {netlist top outdir {symbols ""}} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set design [sx::parse $text]
    if {![dict exists $design $top]} { sx::fail "$netlist has no subcircuit $top" }
    set source [file tail $netlist]
    variable header
    set written {}
    foreach name [dict keys $design] {
        sx::write [file join $outdir $name.sch] "$header[join [sx::schematic $design $name $source $symbols] \n]\n"
        set symbol [string map {"K {}\nV {}\nS {}\nE {}\n" ""} $header]
        sx::write [file join $outdir $name.sym] "$symbol[join [sx::symbol $design $name $source] \n]\n"
        lappend written $name
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: spice_xschem.tcl NETLIST TOP OUTDIR \[SYMBOLS\]"
        exit 1
    }
    if {[catch {sx::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "spice_xschem: wrote [join $message {, }]"
}
