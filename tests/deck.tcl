# ============================================================================
#  deck.tcl  Clocks, reads and means of the bench decks
# ============================================================================

namespace eval deck {
    variable loop_limit 1000
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# SPICE number with its scale suffix
proc deck::number {text} {
    variable scale
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text - mantissa suffix]} {
        error "deck: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    expr {$mantissa * [dict get $scale $suffix]}
}

proc deck::read {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

# Cards of a deck, lower case, the title line and comments dropped and
# continuation lines joined
proc deck::cards {text} {
    set cards {}
    foreach line [lrange [split [string tolower $text] \n] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} { continue }
        if {[string match +* $line]} {
            if {[llength $cards] == 0} { error "deck: a continuation line opens the deck" }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# ----------------------------------------------------------------------------
#  Expressions
# ----------------------------------------------------------------------------
# Numbers, names from values, + - * / and comparisons.  Anything else, such
# as v(voutp), fails, so a waveform is told from a number by the error.

proc deck::evaluate {text values} {
    set text [string trim [string tolower $text]]
    if {[string match "\{*\}" $text]} { set text [string range $text 1 end-1] }
    set tokens [regexp -all -inline {<=|>=|==|!=|[0-9.]+(?:e[-+]?[0-9]+)?(?:meg|[fpnumkgt])?|[a-z_][a-z0-9_]*|\S} $text]
    if {[llength $tokens] == 0} { error "deck: empty expression" }
    set parts {}
    foreach token $tokens {
        if {[regexp {^[0-9.]} $token]} {
            lappend parts "double([deck::number $token])"
        } elseif {[regexp {^[a-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "deck: '$token' in '$text' is not a number of the deck"
            }
            lappend parts "double([dict get $values $token])"
        } elseif {$token in {+ - * / ( ) < > <= >= == !=}} {
            lappend parts $token
        } else {
            error "deck: '$token' in '$text' is not an operator"
        }
    }
    if {[catch {expr [join $parts " "]} value]} {
        error "deck: '$text' does not evaluate"
    }
    return $value
}

# .param values in order, each evaluated with those before it.  signoff
# sets vdd for each corner, and only the clock levels use it here.
proc deck::params {cards} {
    set values [dict create vdd 1.2]
    foreach card $cards {
        if {![string match .param* $card]} { continue }
        if {![regexp {^\.param\s+([a-z_][a-z0-9_]*)\s*=\s*(.+)$} $card - name value]} {
            error "deck: '$card' is not '.param name = value'"
        }
        dict set values $name [deck::evaluate $value $values]
    }
    return $values
}

# ----------------------------------------------------------------------------
#  Instances and sources
# ----------------------------------------------------------------------------

# Ports of a cell from its .subckt line in design/
proc deck::ports {root cell} {
    foreach path [lsort [glob -directory [file join $root design] *.spice]] {
        foreach card [deck::cards "title\n[deck::read $path]"] {
            set words [regexp -all -inline {\S+} $card]
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                return [lrange $words 2 end]
            }
        }
    }
    error "deck: design/ has no subcircuit $cell"
}

# Net on one pin of the deck's only instance of cell
proc deck::pin {root cards cell pin} {
    set instances {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[string match x* [lindex $words 0]] && [lindex $words end] eq [string tolower $cell]} {
            lappend instances $words
        }
    }
    if {[llength $instances] != 1} {
        error "deck: the deck has [llength $instances] instances of $cell, not one"
    }
    set ports [deck::ports $root $cell]
    set nets [lrange [lindex $instances 0] 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        error "deck: [lindex $instances 0 0] has [llength $nets] nets for the [llength $ports] ports of $cell"
    }
    set index [lsearch -exact $ports [string tolower $pin]]
    if {$index < 0} { error "deck: $cell has no pin $pin" }
    lindex $nets $index
}

# The one voltage source from net to ground, as {name kind arguments}
proc deck::driver {cards net} {
    set found {}
    foreach card $cards {
        if {[regexp {^(v\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $card - name plus minus rest]
                && $plus eq $net && $minus eq "0"} {
            lappend found [list $name $rest]
        }
    }
    if {[llength $found] != 1} {
        error "deck: [llength $found] voltage sources drive $net from ground, not one"
    }
    lassign [lindex $found 0] name rest
    if {[regexp {^(pulse|pwl)\s*\((.*)\)$} $rest - kind arguments]} {
        return [list $name $kind $arguments]
    }
    if {[regexp {^dc\s+(\S+)$} $rest - value]} {
        return [list $name dc $value]
    }
    error "deck: $name is not a dc, pulse or pwl source: $rest"
}

# Breakpoints {time value ...} of a pulse or pwl source up to stop
proc deck::breakpoints {kind arguments values stop} {
    if {[catch {llength $arguments} count]} {
        error "deck: the $kind arguments '$arguments' are not a list"
    }
    set numbers [lmap word $arguments {deck::evaluate $word $values}]
    if {$kind eq "pwl"} {
        if {$count < 4 || $count % 2} {
            error "deck: pwl($arguments) is not pairs of time and value"
        }
        set previous -Inf
        foreach {time value} $numbers {
            if {$time < $previous} { error "deck: pwl($arguments) steps back in time" }
            set previous $time
        }
        return $numbers
    }
    if {$count != 7} {
        error "deck: pulse($arguments) has $count arguments, not seven"
    }
    lassign $numbers low high delay rise fall width period
    if {$rise <= 0 || $fall <= 0 || $width <= 0 || $period < $rise + $width + $fall} {
        error "deck: pulse($arguments) does not fit its period"
    }
    set points [list 0.0 $low]
    for {set start $delay} {$start < $stop} {set start [expr {$start + $period}]} {
        lappend points $start $low [expr {$start + $rise}] $high \
            [expr {$start + $rise + $width}] $high [expr {$start + $rise + $width + $fall}] $low
    }
    return $points
}

# Intervals {start end} over which a source holds its highest level: from
# the time it reaches that level to the time it starts to leave it
proc deck::high_intervals {points} {
    set high [tcl::mathfunc::max {*}[lmap {time value} $points {set value}]]
    set intervals {}
    set start ""
    foreach {time value} $points {
        if {$value == $high && $start eq ""} {
            set start $time
        } elseif {$value != $high && $start ne ""} {
            lappend intervals [list $start $last]
            set start ""
        }
        if {$value == $high} { set last $time }
    }
    if {$start ne ""} { lappend intervals [list $start Inf] }
    return $intervals
}

# ----------------------------------------------------------------------------
#  Control block
# ----------------------------------------------------------------------------
# Runs the lines between .control and .endc that set the read times:
# let, set, foreach, while, tran, meas and the echo of a time named t_end_*.
# Returns a dict of stop, reads {name vector time}, means {name vector from
# to} and lets {name expression} of the waveforms.

proc deck::control {cards} {
    set first [lsearch -exact $cards .control]
    set last [lsearch -exact $cards .endc]
    if {$first < 0 || $last < $first} {
        error "deck: the deck has no .control block"
    }
    set index 0
    set body [deck::block [lrange $cards [expr {$first + 1}] [expr {$last - 1}]] index 0]
    set state [dict create strings {} vectors {} lets {} reads {} means {} stop ""]
    deck::run $body state
    if {[dict get $state stop] eq ""} {
        error "deck: the control block runs no tran"
    }
    dict remove $state strings vectors
}

# Statements up to the end of the block: {line TEXT}, {foreach VAR VALUES
# BODY} or {while CONDITION BODY}
proc deck::block {lines indexVar nested} {
    upvar $indexVar index
    set statements {}
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            end {
                if {!$nested} { error "deck: 'end' without a loop in the control block" }
                return $statements
            }
            foreach {
                lappend statements [list foreach [lindex $words 1] [lrange $words 2 end] \
                                        [deck::block $lines index 1]]
            }
            while {
                lappend statements [list while [join [lrange $words 1 end]] \
                                        [deck::block $lines index 1]]
            }
            if - repeat - dowhile - goto - label {
                error "deck: '$line' is a control statement that this reader does not run"
            }
            default { lappend statements [list line $line] }
        }
    }
    if {$nested} { error "deck: a loop of the control block has no end" }
    return $statements
}

# $&vector and $variable replaced by their values
proc deck::substitute {text state} {
    set result ""
    while {[regexp -indices {\$(&?)([a-z_][a-z0-9_]*)} $text match amp name]} {
        lassign $match from to
        set key [string range $text {*}$name]
        if {[lindex $amp 1] >= [lindex $amp 0]} {
            if {![dict exists $state vectors $key]} {
                error "deck: \$&$key is not a number of the control block"
            }
            set value [dict get $state vectors $key]
            # ngspice writes a whole number without its point, so that a
            # label reads vres_5 and not vres_5.0
            if {$value == round($value) && abs($value) < 1e15} {
                set value [expr {round($value)}]
            } else {
                set value [format %.17g $value]
            }
        } else {
            if {![dict exists $state strings $key]} {
                error "deck: \$$key is not set in the control block"
            }
            set value [dict get $state strings $key]
        }
        append result [string range $text 0 [expr {$from - 1}]] $value
        set text [string range $text [expr {$to + 1}] end]
    }
    append result $text
}

proc deck::run {statements stateVar} {
    upvar $stateVar state
    variable loop_limit
    foreach statement $statements {
        switch -- [lindex $statement 0] {
            foreach {
                lassign $statement - name values body
                foreach value $values {
                    dict set state strings $name $value
                    deck::run $body state
                }
            }
            while {
                lassign $statement - condition body
                set count 0
                while {[deck::evaluate [deck::substitute $condition $state] [dict get $state vectors]]} {
                    if {[incr count] > $loop_limit} {
                        error "deck: 'while $condition' runs more than $loop_limit times"
                    }
                    deck::run $body state
                }
            }
            line { deck::statement [lindex $statement 1] state }
        }
    }
}

proc deck::statement {line stateVar} {
    upvar $stateVar state
    if {[regexp {^meas\s+tran\s+\S+\s+when\s} $line]} { return }
    set text [deck::substitute $line $state]
    set vectors [dict get $state vectors]
    if {[regexp {^let\s+([a-z_][a-z0-9_]*)\s*=\s*(.+)$} $text - name value]} {
        if {[catch {deck::evaluate $value $vectors} number]} {
            dict unset state vectors $name
            dict set state lets $name $value
        } else {
            dict set state vectors $name $number
            dict unset state lets $name
        }
    } elseif {[regexp {^set\s+([a-z_][a-z0-9_]*)\s*=\s*"?([^"]*)"?$} $text - name value]} {
        dict set state strings $name $value
    } elseif {[regexp {^tran\s+\S+\s+(\S+)} $text - stop]} {
        dict set state stop [deck::number $stop]
    } elseif {[regexp {^meas\s} $text]} {
        if {[regexp {^meas\s+tran\s+(\S+)\s+find\s+(.+?)\s+at\s*=\s*(\S+)$} $text - name vector time]} {
            dict lappend state reads [list $name $vector [deck::evaluate $time $vectors]]
        } elseif {[regexp {^meas\s+tran\s+(\S+)\s+avg\s+(\S+)\s+from\s*=\s*(\S+)\s+to\s*=\s*(\S+)$} $text - name vector from to]} {
            dict lappend state means [list $name $vector \
                [deck::evaluate $from $vectors] [deck::evaluate $to $vectors]]
        } else {
            error "deck: '$line' is not a meas that this reader knows"
        }
    } elseif {[regexp {^echo\s+"(t_end_\S+)\s*=\s*(\S+)"$} $text - name time]} {
        dict lappend state reads [list $name "post step" [deck::number $time]]
    }
}

# ----------------------------------------------------------------------------
#  Read times
# ----------------------------------------------------------------------------

# PH2 of the deck's instance of cell, as {intervals period}; period is ""
# for a pwl clock
proc deck::clock {root cards cell pin stop} {
    set net [deck::pin $root $cards $cell $pin]
    lassign [deck::driver $cards $net] name kind arguments
    if {$kind ni {pulse pwl}} {
        error "deck: $name on $pin is not a clock"
    }
    set values [deck::params $cards]
    set intervals [deck::high_intervals [deck::breakpoints $kind $arguments $values $stop]]
    set period ""
    if {$kind eq "pulse"} { set period [deck::evaluate [lindex $arguments 6] $values] }
    list $intervals $period
}

# Index, from 1, of the PH2 interval that holds time strictly inside, else
# an error that places it
proc deck::phase {intervals time name path} {
    set index 0
    set previous ""
    foreach interval $intervals {
        incr index
        lassign $interval start end
        if {$time > $start && $time < $end} { return $index }
        if {$time <= $start} {
            if {$previous eq ""} {
                error [format "read_times: %s of %s at %.3f ns lies before PH2 %d is high at %.3f ns" \
                           $name $path [expr {$time * 1e9}] $index [expr {$start * 1e9}]]
            }
            error [format "read_times: %s of %s at %.3f ns lies after PH2 %d starts to fall at %.3f ns\
                           and before PH2 %d is high at %.3f ns" $name $path [expr {$time * 1e9}] \
                       [expr {$index - 1}] [expr {[lindex $previous 1] * 1e9}] $index [expr {$start * 1e9}]]
        }
        set previous $interval
    }
    error [format "read_times: %s of %s at %.3f ns lies after PH2 %d starts to fall at %.3f ns" \
               $name $path [expr {$time * 1e9}] $index [expr {[lindex $previous 1] * 1e9}]]
}

# Every read of a deck but those of the vectors in exempt, each placed in
# its PH2, as {name time index fall}: the PH2 index from 1 and the time that
# PH2 starts to fall.  Reads that share a label (the last _word of the name)
# must share a PH2, and numbered labels must sit at one offset from theirs.
proc deck::placed {root path cell exempt} {
    set cards [deck::cards [deck::read $path]]
    set control [deck::control $cards]
    lassign [deck::clock $root $cards $cell ph2 [dict get $control stop]] intervals
    set placed {}
    set labels [dict create]
    set offsets {}
    set used {}
    foreach read [dict get $control reads] {
        lassign $read name vector time
        if {$vector in $exempt} {
            if {$vector ni $used} { lappend used $vector }
            continue
        }
        if {$time > [dict get $control stop]} {
            error [format "read_times: %s of %s at %.3f ns lies after the run ends" $name $path [expr {$time * 1e9}]]
        }
        set index [deck::phase $intervals $time $name $path]
        lappend placed [list $name $time $index [lindex $intervals [expr {$index - 1}] 1]]
        set label [lindex [split $name _] end]
        if {[dict exists $labels $label] && [dict get $labels $label] != $index} {
            error "read_times: the reads labelled $label of $path lie in PH2\
                   [dict get $labels $label] and $index"
        }
        dict set labels $label $index
        if {[string is integer -strict $label]} {
            set offset [expr {$index - $label}]
            if {$offset ni $offsets} { lappend offsets $offset }
        }
    }
    foreach vector $exempt {
        if {$vector ni $used} { error "read_times: $path reads no $vector, which is exempt" }
    }
    if {[llength $placed] == 0} { error "read_times: $path has no read to check" }
    if {[llength $offsets] > 1} {
        error "read_times: the numbered reads of $path lie at [llength $offsets] offsets from their PH2"
    }
    return $placed
}

# Count of the reads and the first and last PH2 that hold them
proc deck::read_times {root path cell exempt} {
    set placed [deck::placed $root $path $cell $exempt]
    set sorted [lsort -integer -unique [lmap read $placed {lindex $read 2}]]
    list [llength $placed] [lindex $sorted 0] [lindex $sorted end]
}
