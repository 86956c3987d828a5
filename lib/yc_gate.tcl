# ============================================================================
#  yc_gate.tcl  Inverter, NAND2 and NOR2 for switch control
# ============================================================================

source [file join [file dirname [info script]] yc_assemble.tcl]

namespace eval yc::gate {
    variable ports {inv {A Y VDD VSS} nand2 {A B Y VDD VSS} nor2 {A B Y VDD VSS}}
}

# ----------------------------------------------------------------------------
#  CMOS cell
# ----------------------------------------------------------------------------
# The NMOS rows sit in a p-tap ring on VSS and the PMOS rows above them in an
# n-tap ring on VDD.  The assembler joins every net that both halves use.

proc yc::gate::cmos {nmos pmos ring ports} {
    set blocks {}
    foreach {name type rows supply} [list nmos nmos $nmos VSS pmos pmos $pmos VDD] {
        if {[llength $rows] == 0} { continue }
        set map {}
        foreach net [yc::fetrows::nets $rows $supply] { lappend map $net $net }
        lappend blocks [list $name [list yc_fetrows type $type rows $rows net $supply ring $ring] auto $map]
    }
    yc_assemble_shapes blocks $blocks ports $ports
}

proc yc::gate::check_fingers {cell name value max} {
    set fingers [yc::check_integer $cell $name $value 2 $max]
    if {$fingers % 2 != 0} {
        yc::fail $cell "parameter $name = $fingers is odd (two-finger units)"
    }
    return $fingers
}

# Row of one device, every unit gated on top
proc yc::gate::row {l w fingers gate outer middle} {
    list $l $w [lrepeat [expr {$fingers / 2}] [list $gate $outer $middle top]]
}

# ----------------------------------------------------------------------------
#  Cell generator
# ----------------------------------------------------------------------------
# One input per row.  Series devices take the inner node X as the middle
# region, so it carries the least diffusion.

# {nmos pmos} rows of a gate, lengths in um
proc yc::gate::rows {function l wn wp fingers} {
    switch -- $function {
        inv {
            set nmos [list [yc::gate::row $l $wn $fingers A VSS Y]]
            set pmos [list [yc::gate::row $l $wp $fingers A VDD Y]]
        }
        nand2 {
            set nmos [list [yc::gate::row $l $wn $fingers A VSS X] [yc::gate::row $l $wn $fingers B Y X]]
            set pmos [list [yc::gate::row $l $wp $fingers A VDD Y] [yc::gate::row $l $wp $fingers B VDD Y]]
        }
        nor2 {
            set nmos [list [yc::gate::row $l $wn $fingers A VSS Y] [yc::gate::row $l $wn $fingers B VSS Y]]
            set pmos [list [yc::gate::row $l $wp $fingers A VDD X] [yc::gate::row $l $wp $fingers B Y X]]
        }
    }
    list $nmos $pmos
}

proc yc_gate_shapes {args} {
    set cell yc_gate
    set params [yc::parse_args $cell {function inv wn 2.0 wp 4.0 l 0.3 fingers 2 ring 0.5} $args]
    set function [dict get $params function]
    if {$function ni {inv nand2 nor2}} {
        yc::fail $cell "parameter function = '$function' is not inv, nand2 or nor2"
    }
    set min_w [yc::fet::min_w 2]
    set max_w [expr {$yc::fet::max_w / 1000.0}]
    set wn [yc::check_length $cell wn [dict get $params wn] $min_w $max_w]
    set wp [yc::check_length $cell wp [dict get $params wp] $min_w $max_w]
    set l [yc::check_length $cell l [dict get $params l] [expr {$yc::fet::min_l / 1000.0}] [expr {$yc::fet::max_l / 1000.0}]]
    set fingers [yc::gate::check_fingers $cell fingers [dict get $params fingers] 16]
    yc::check_length $cell ring [dict get $params ring] 0.5 2.0

    lassign [lmap value [list $wn $wp $l] { expr {$value / 1000.0} }] wn wp l
    lassign [yc::gate::rows $function $l $wn $wp $fingers] nmos pmos
    yc::gate::cmos $nmos $pmos [dict get $params ring] [dict get $yc::gate::ports $function]
}

proc yc_gate {args} {
    yc::paint_shapes [yc_gate_shapes {*}$args]
}
