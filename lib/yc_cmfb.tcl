# ============================================================================
#  yc_cmfb.tcl  Switched-capacitor CMFB of the op-amp
# ============================================================================

source [file join [file dirname [info script]] yc_switch.tcl]

namespace eval yc::cmfb {
    variable ports {OUTP OUTN VCM VBP CMFB PH1 PH2 VDD VSS}

    # pins on the lower edge, um, under the P switch column
    variable pins {OUTP 15.0 OUTN 16.5 VCM 18.0 VBP 19.5 CMFB 21.0 PH1 22.5 PH2 24.0 VDD 25.5 VSS 27.0}

    # switch A B EN, as the instances of design/yc_cmfb.spice
    variable switches {
        P {s1 SENSEP VCM PH1  s2 GATEP VBP PH1  s3 SENSEP OUTP PH2  s4 GATEP CMFB PH2}
        N {s1 SENSEN VCM PH1  s2 GATEN VBP PH1  s3 SENSEN OUTN PH2  s4 GATEN CMFB PH2}
    }
}

# ----------------------------------------------------------------------------
#  Switch halves
# ----------------------------------------------------------------------------
# The four yc_switch_cm of one side share one NMOS and one PMOS block, each
# switch keeping its own driver row and switch row at the yc_switch_cm sizes,
# so every row ends in the same dummies as the drawn cell.  The driver rows
# come first because their sources sit on the ring net.

proc yc::cmfb::halves {side} {
    variable switches
    set l 0.3
    set nmos_drivers {}
    set pmos_drivers {}
    set nmos_rows {}
    set pmos_rows {}
    foreach {name a b enable} [dict get $switches $side] {
        set enable_bar ENB_[string toupper $name$side]
        lappend nmos_drivers [yc::gate::row $l 2.0 2 $enable VSS $enable_bar]
        lappend pmos_drivers [yc::gate::row $l 4.0 2 $enable VDD $enable_bar]
        lappend nmos_rows [yc::gate::row $l 2.0 2 $enable $a $b]
        lappend pmos_rows [yc::gate::row $l 2.0 2 $enable_bar $a $b]
    }
    list [concat $nmos_drivers $nmos_rows] [concat $pmos_drivers $pmos_rows]
}

proc yc::cmfb::switch_blocks {side column} {
    lassign [yc::cmfb::halves $side] nmos pmos
    set blocks {}
    set placement [list column $column]
    foreach {name type rows supply} [list nmos$side nmos $nmos VSS pmos$side pmos $pmos VDD] {
        set map {}
        foreach net [yc::fetrows::nets $rows $supply] { lappend map $net $net }
        lappend blocks [list [string tolower $name] [list yc_fetrows type $type rows $rows net $supply ring 0.5] \
                            $placement $map]
        set placement auto
    }
    return $blocks
}

# ----------------------------------------------------------------------------
#  Capacitor columns
# ----------------------------------------------------------------------------
# C1 sits at the foot of its column, next to the trunks that carry OUTP,
# OUTN and CMFB, and the four C2 units are stacked above it.

proc yc::cmfb::cap_blocks {side column} {
    set output OUT$side
    set unit {yc_capunit w 5.0 l 5.0 shield VSS}
    set blocks [list [list c1[string tolower $side] $unit [list column $column] \
                          [list TOP CMFB BOT $output VSS VSS]]]
    foreach index {1 2 3 4} {
        lappend blocks [list c2[string tolower $side]$index $unit auto \
                            [list TOP GATE$side BOT SENSE$side VSS VSS]]
    }
    return $blocks
}

# ----------------------------------------------------------------------------
#  Cell generator
# ----------------------------------------------------------------------------
# P switches, P capacitors, N capacitors and N switches from left to right,
# so the sense and gate nets of each side stay between two neighbouring
# columns.  Every routed net is shielded by VSS, because the clock and
# driver lines otherwise run beside the CMFB and gate-plate lines.

proc yc_cmfb_shapes {args} {
    yc::parse_args yc_cmfb {} $args
    set blocks [concat [yc::cmfb::switch_blocks P 0] [yc::cmfb::cap_blocks P 1] \
                       [yc::cmfb::cap_blocks N 2] [yc::cmfb::switch_blocks N 3]]
    yc_assemble_shapes blocks $blocks ports $yc::cmfb::ports shield VSS pins $yc::cmfb::pins
}

proc yc_cmfb {args} {
    yc::paint_shapes [yc_cmfb_shapes {*}$args]
}
