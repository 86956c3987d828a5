# ============================================================================
#  oppoint.tcl  Device cards and operating points from ngspice logs
# ============================================================================

namespace eval oppoint {}

# Ports and cards of one subcircuit, continuation lines joined
proc oppoint::subcircuit {text cell tag} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set inside 0
    set ports {}
    set found 0
    set result {}
    foreach card $cards {
        set words [string tolower $card]
        if {![string is list $words] || [llength $words] == 0} { continue }
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            if {!$found} { set ports [lrange $words 2 end] }
            set found 1
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend result $card
        }
    }
    if {!$found} {
        error "$tag: the netlist has no subcircuit $cell"
    }
    list $ports $result
}

# MOS cards of one subcircuit, DEVICE -> {drain gate source}; MIM cards are
# passed over
proc oppoint::devices {text cell tag} {
    set devices [dict create]
    foreach card [lindex [oppoint::subcircuit $text $cell $tag] 1] {
        set words [string tolower $card]
        set keyword [lindex $words 0]
        if {![string match x* $keyword]} { continue }
        if {[lsearch -regexp $words {^cap_cmim$}] >= 0} { continue }
        if {[llength $words] < 6} {
            error "$tag: device card is too short: $card"
        }
        dict set devices $keyword [lrange $words 1 3]
    }
    if {[dict size $devices] == 0} {
        error "$tag: subcircuit $cell has no devices"
    }
    return $devices
}

# Devices whose margin is judged: every one but the dummies, those with a
# drain or source on a triode net and the switches, whose gate is on one of
# the nets in gates
proc oppoint::judged {devices triode gates} {
    set result [dict create]
    dict for {device nets} $devices {
        lassign $nets drain gate source
        if {$drain eq $source} { continue }
        if {$drain in $triode || $source in $triode} { continue }
        if {$gate in $gates} { continue }
        dict set result $device $nets
    }
    return $result
}

# Triode and switch gate nets from a bench's list of items, NET or
# gate:NET, each checked against the devices.  Returns {triode gates} in
# lower case.
proc oppoint::left_out {devices cell items tag} {
    set triode {}
    set gates {}
    foreach item [string tolower $items] {
        if {[string match gate:* $item]} {
            set net [string range $item 5 end]
            if {$net ni [lmap terminals [dict values $devices] { lindex $terminals 1 }]} {
                error "$tag: switch gate net [string toupper $net] is on no gate of $cell"
            }
            lappend gates $net
        } else {
            if {$item ni [concat {*}[dict values $devices]]} {
                error "$tag: triode net [string toupper $item] is on no device of $cell"
            }
            lappend triode $item
        }
    }
    list $triode $gates
}

# Columns of "show n : ...", DEVICE -> {NAME value ...} for the rows in names.
# With instance "*" every instance is read, INSTANCE -> DEVICE -> {...}.
proc oppoint::operating_points {text instance tag {names {vds vdss}}} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set points [dict create]
    set columns {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq "device"} {
            set columns {}
            foreach name [lrange $words 1 end] {
                if {$instance eq "*"} {
                    if {![regexp {^n\.([^.]+)\.([^.]+)\.} $name - owner device]} {
                        error "$tag: line $line_number names $name, not INSTANCE.DEVICE"
                    }
                    set key [list $owner $device]
                    set label $owner.$device
                } else {
                    if {![regexp "^n\\.${instance}\\.(\[^.\]+)\\." $name - device]} {
                        error "$tag: line $line_number names $name, which is not in $instance"
                    }
                    set key [list $device]
                    set label $device
                }
                if {[dict exists $points {*}$key]} {
                    error "$tag: line $line_number repeats [expr {$instance eq "*" ? $label : "device $label"}]"
                }
                dict set points {*}$key {}
                lappend columns [list $key $label]
            }
        } elseif {$keyword in $names} {
            set values [lrange $words 1 end]
            if {[llength $columns] == 0 || [llength $values] != [llength $columns]} {
                error "$tag: line $line_number does not match its device line: [string trim $line]"
            }
            foreach column $columns value $values {
                lassign $column key label
                if {![regexp "^$number\$" $value]} {
                    error "$tag: line $line_number has $value for $keyword of $label"
                }
                dict set points {*}$key $keyword $value
            }
        }
    }
    return $points
}

# Value of the one "NAME = number" line of a log; none, two or a garbled one fails
proc oppoint::figure {text name tag} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "$tag: the log has no $name line"
    }
    if {[llength $lines] > 1} {
        error "$tag: the log has $name [llength $lines] times"
    }
    if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" [lindex $lines 0] - value]} {
        error "$tag: '[string trim [lindex $lines 0]]' is not '$name = number'"
    }
    return $value
}

# Rows of a table that ngspice's wrdata wrote with a header: every line
# numbers, one per column of the header, the first rising.  what names the
# table in messages, purpose what it must hold enough points for.
proc oppoint::table {text header tag what purpose} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend lines [string trim $line] }
    }
    if {[llength $lines] < 3} {
        error "$tag: $what holds [expr {max(0, [llength $lines] - 1)}] points, too few for $purpose"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$tag: $what does not start with the header '$header'"
    }
    set count [llength $header]
    set words_text [lindex {zero one two three four five} $count]
    set rows {}
    set previous -Inf
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$tag: $what line $line_number is not $words_text numbers: $line"
        }
        foreach word $words {
            if {![regexp "^$number\$" $word]} {
                error "$tag: $what line $line_number is not $words_text numbers: $line"
            }
        }
        set first [lindex $words 0]
        if {$first <= $previous} {
            error "$tag: $what line $line_number does not rise in [lindex $header 0]"
        }
        set previous $first
        lappend rows [lmap word $words { expr {double($word)} }]
    }
    return $rows
}

