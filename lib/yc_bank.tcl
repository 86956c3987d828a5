# ============================================================================
#  yc_bank.tcl  Switch bank and code gates of one MDAC side
# ============================================================================

source [file join [file dirname [info script]] yc_switch.tcl]

namespace eval yc::bank {
    variable l         0.3
    variable driver    {2.0 4.0 2}
    variable sizes     {tg {3.0 4 4.0 8} p {0 0 4.0 8} n {2.0 4 0 0} ntop {2.5 2 0 0}}
    variable gate_w    {inv {2.0 4.0} nor2 {2.0 6.0}}
    variable order     {7 5 3 1 F 2 4 6 8 T}
    variable ports     {B1 B2 B3 B4 B5 B6 B7 B8 CF VIN VREFP VREFN VCM VCMI SUM VOUT
                        D1 D2 D3 D4 D5 D6 D7 D8 CAL PH1 PH1E PH2 VDD VSS}
}

# ----------------------------------------------------------------------------
#  Rows of one switch or gate, with its nets renamed
# ----------------------------------------------------------------------------
# Rows are drawn at the sizes of the library cells yc_switch_* and yc_gate_*,
# so every switch and gate of the bank is one of those cells.

# {nmos pmos} rows of a switch; nets maps A, B, EN and the inner nets
proc yc::bank::switch_rows {kind nets} {
    variable l
    variable driver
    variable sizes
    lassign [dict get $sizes $kind] wn fingers_n wp fingers_p
    lassign $driver driver_wn driver_wp driver_fingers
    set type [expr {$kind eq "ntop" ? "n" : $kind}]
    lassign [yc::switch::rows $type $wn $fingers_n $wp $fingers_p $l $driver_wn $driver_wp $driver_fingers] nmos pmos
    list [yc::bank::relabel $nmos $nets] [yc::bank::relabel $pmos $nets]
}

# {nmos pmos} rows of a gate
proc yc::bank::gate_rows {function nets} {
    variable l
    variable gate_w
    lassign [dict get $gate_w $function] wn wp
    lassign [yc::gate::rows $function $l $wn $wp 2] nmos pmos
    list [yc::bank::relabel $nmos $nets] [yc::bank::relabel $pmos $nets]
}

proc yc::bank::relabel {rows nets} {
    set table [dict create {*}$nets]
    lmap row $rows {
        lassign $row l w units
        list $l $w [lmap unit $units {
            lassign $unit gate outer middle side
            set renamed {}
            foreach net [list $gate $outer $middle] {
                lappend renamed [expr {[dict exists $table $net] ? [dict get $table $net] : $net}]
            }
            concat $renamed [list $side]
        }]
    }
}

# ----------------------------------------------------------------------------
#  Columns
# ----------------------------------------------------------------------------
# A unit's column holds its three bottom-plate switches and its three gates.
# Rows whose outer net is the supply come first in each block, because the
# ring net may only open the first row.

proc yc::bank::unit_parts {side k} {
    set high [expr {$side eq "P" ? "p" : "n"}]
    set parts {}
    lappend parts [yc::bank::gate_rows inv [list A D$k Y DB$k]]
    lappend parts [yc::bank::gate_rows nor2 [list A DB$k B AMPB Y HI$k X XH$k]]
    lappend parts [yc::bank::gate_rows nor2 [list A D$k B AMPB Y LO$k X XL$k]]
    lappend parts [yc::bank::switch_rows tg [list A B$k B VIN EN SMP ENB ENBI$k]]
    lappend parts [yc::bank::switch_rows p [list A B$k B VREFP EN [expr {$high eq "p" ? "HI$k" : "LO$k"}] ENB ENBP$k]]
    lappend parts [yc::bank::switch_rows n [list A B$k B VREFN EN [expr {$high eq "n" ? "HI$k" : "LO$k"}] \
                                           ENB ENBN$k ENBUF ENBUFN$k]]
    return $parts
}

proc yc::bank::feedback_parts {} {
    list [yc::bank::switch_rows tg {A CF B VOUT EN PH2 ENB ENBF}] \
         [yc::bank::switch_rows n {A CF B VCM EN PH1 ENB ENBR ENBUF ENBUFR}] \
         [yc::bank::switch_rows n {A VOUT B VCM EN PH1 ENB ENBO ENBUF ENBUFO}] \
         [yc::bank::gate_rows inv {A CAL Y CALB}] \
         [yc::bank::gate_rows inv {A PH1 Y PH1B}] \
         [yc::bank::gate_rows nor2 {A PH1B B CAL Y SMP X XS}] \
         [yc::bank::gate_rows nor2 {A PH1B B CALB Y PC X XP}] \
         [yc::bank::gate_rows nor2 {A PH2 B PC Y AMPB X XA}]
}

proc yc::bank::top_parts {} {
    list [yc::bank::switch_rows ntop {A SUM B VCMI EN PH1E ENB ENBT ENBUF ENBUFT}]
}

# Supply-sourced rows first, then the rest in the order given
proc yc::bank::blocks {name column parts} {
    set nmos_first {}
    set nmos_rest {}
    set pmos_first {}
    set pmos_rest {}
    foreach part $parts {
        lassign $part nmos pmos
        foreach row $nmos {
            if {[lindex $row 2 0 1] eq "VSS"} { lappend nmos_first $row } else { lappend nmos_rest $row }
        }
        foreach row $pmos {
            if {[lindex $row 2 0 1] eq "VDD"} { lappend pmos_first $row } else { lappend pmos_rest $row }
        }
    }
    set blocks {}
    set placement [list column $column]
    foreach {suffix type rows supply} [list n nmos [concat $nmos_first $nmos_rest] VSS \
                                          p pmos [concat $pmos_first $pmos_rest] VDD] {
        if {[llength $rows] == 0} { continue }
        set map {}
        foreach net [yc::fetrows::nets $rows $supply] { lappend map $net $net }
        lappend blocks [list $name$suffix [list yc_fetrows type $type rows $rows net $supply ring 0.5] \
                            $placement $map]
        set placement auto
    }
    return $blocks
}

# ----------------------------------------------------------------------------
#  Cell generator
# ----------------------------------------------------------------------------
# side P or N sets which gate drives which reference switch.  pins lists
# {net x} pairs in um, the drops to the lower edge.  SUM is kept between VSS
# lines inside the bank, because its column also carries PH1E.

proc yc_bank_shapes {args} {
    set cell yc_bank
    set params [yc::parse_args $cell {side P pins {}} $args]
    set side [dict get $params side]
    if {$side ni {P N}} {
        yc::fail $cell "parameter side = '$side' is not P or N"
    }
    set blocks {}
    set column 0
    foreach entry $yc::bank::order {
        switch -- $entry {
            F { set parts [yc::bank::feedback_parts] }
            T { set parts [yc::bank::top_parts] }
            default { set parts [yc::bank::unit_parts $side $entry] }
        }
        lappend blocks {*}[yc::bank::blocks c$entry $column $parts]
        incr column
    }
    yc_assemble_shapes blocks $blocks ports $yc::bank::ports shield VSS guard SUM \
        trunks $yc::bank::ports pins [dict get $params pins]
}

proc yc_bank {args} {
    yc::paint_shapes [yc_bank_shapes {*}$args]
}
