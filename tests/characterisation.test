# ============================================================================
#  characterisation.test  Pair offset, mirror margins and resistance against hand figures
# ============================================================================

source [file join $root bench mirror_post.tcl]
source [file join $root tests fixture.tcl]

namespace eval characterisation {
    variable folder [file join $root build characterisation]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable cases [file join $root tests cases]
}

proc characterisation::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# One "NAME = number" line of a log; none, two or a garbled one is an error
proc characterisation::figure {text name} {
    variable number
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "characterisation: the log has no $name line"
    }
    if {[llength $lines] > 1} {
        error "characterisation: the log has $name [llength $lines] times"
    }
    if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" [lindex $lines 0] - value]} {
        error "characterisation: '[string trim [lindex $lines 0]]' is not '$name = number'"
    }
    return $value
}

# One ".param NAME = number" of a model file
proc characterisation::kit_parameter {text name} {
    variable number
    set lines [regexp -all -inline -line "^\\.param\\s+$name\\s*=.*\$" $text]
    if {[llength $lines] != 1} {
        error "characterisation: the model file sets $name [llength $lines] times, not once"
    }
    if {![regexp "^\\.param\\s+$name\\s*=\\s*($number)\\s*\$" [lindex $lines 0] - value]} {
        error "characterisation: '[lindex $lines 0]' is not '.param $name = number'"
    }
    return $value
}

# Value of one row in signoff's values.csv
proc characterisation::row_value {csv row} {
    variable number
    set values {}
    foreach line [split $csv \n] {
        if {[string match "$row,*" $line]} {
            if {![regexp "^$row,\"\[^\"\]*\",($number)," $line - value]} {
                error "characterisation: row $row is garbled: $line"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "characterisation: values.csv holds row $row [llength $values] times, not once"
    }
    lindex $values 0
}

# Gate area in um2 of every device whose gate is GATE
proc characterisation::gate_area {netlist gate} {
    set area 0.0
    set devices 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase "^X\\S+ \\S+ $gate \\S+ \\S+ \\S+ .*\\mw=(\[0-9.\]+)u l=(\[0-9.\]+)u" $line - w l]} {
            set m 1
            regexp {\mm=([0-9]+)} $line - m
            set area [expr {$area + $w * $l * $m}]
            incr devices
        }
    }
    if {$devices == 0} {
        error "characterisation: no device has its gate on $gate"
    }
    return $area
}

# Role, model and size of every mirror device in a schematic netlist,
# ROLE -> {model w l ng m}, with w and l in um
proc characterisation::cell_devices {text cell} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }

    # devices of the cell
    set inside 0
    set found 0
    set devices {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $keyword]} {
            if {[llength $words] < 6} {
                error "characterisation: device card is too short: $card"
            }
            set size [dict create model [lindex $words 5] ng 1 m 1]
            foreach word [lrange $words 6 end] {
                if {[regexp {^(w|l|ng|m)=(.*)$} $word - key value]} {
                    dict set size $key $value
                }
            }
            foreach key {w l} {
                if {![dict exists $size $key]} {
                    error "characterisation: device $keyword has no $key"
                }
                if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)u$} [dict get $size $key] - value] || $value == 0} {
                    error "characterisation: device $keyword has $key=[dict get $size $key], not a length in um"
                }
                dict set size $key $value
            }
            foreach key {ng m} {
                if {![string is digit -strict [dict get $size $key]] || [dict get $size $key] == 0} {
                    error "characterisation: device $keyword has $key=[dict get $size $key], not a count"
                }
            }
            lappend devices $keyword [lrange $words 1 3] $size
        }
    }
    if {!$found} {
        error "characterisation: the netlist has no subcircuit $cell"
    }

    # roles from the nets, drain first as the schematic writes them
    set roles [dict create]
    set mirrors {}
    foreach {device nets size} $devices {
        lassign $nets drain gate source
        if {$drain eq $source} {
            continue
        } elseif {$gate eq "casc" && $drain in {in out}} {
            set role [expr {$drain eq "in" ? "reference_cascode" : "output_cascode"}]
            set inner($role) $source
        } elseif {$gate eq "in" && $source eq "s"} {
            lappend mirrors $device $drain $size
            continue
        } else {
            error "characterisation: device $device ($drain $gate $source) fits no role"
        }
        if {[dict exists $roles $role]} {
            error "characterisation: two devices of the cell are the [string map {_ " "} $role]"
        }
        dict set roles $role $size
    }
    foreach side {reference output} {
        if {![info exists inner(${side}_cascode)]} {
            error "characterisation: the netlist has no $side cascode"
        }
    }
    foreach {device drain size} $mirrors {
        set role ""
        foreach side {reference output} {
            if {$drain eq $inner(${side}_cascode)} {
                set role ${side}_mirror
            }
        }
        if {$role eq ""} {
            error "characterisation: mirror device $device drains into $drain, which no cascode sources"
        }
        if {[dict exists $roles $role]} {
            error "characterisation: two devices of the cell are the [string map {_ " "} $role]"
        }
        dict set roles $role $size
    }
    foreach role {reference_mirror output_mirror} {
        if {![dict exists $roles $role]} {
            error "characterisation: the netlist has no [string map {_ " "} $role]"
        }
    }
    set models [lsort -unique [lmap {role size} $roles { dict get $size model }]]
    if {[llength $models] != 1 || $models ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "characterisation: the mirror devices are [join $models {, }], not all sg13_lv_nmos or all sg13_lv_pmos"
    }
    return $roles
}

# Model section, temperature and supply of a deck that signoff wrote
proc characterisation::corner {deck} {
    variable number
    set libraries [regexp -all -inline -line {^\.lib\s+\S*cornerMOSlv\.lib\s+\S+\s*$} $deck]
    set temperatures [regexp -all -inline -line {^\.temp\s.*$} $deck]
    if {[llength $libraries] != 1} {
        error "characterisation: the deck loads cornerMOSlv.lib [llength $libraries] times, not once"
    }
    if {[llength $temperatures] != 1} {
        error "characterisation: the deck sets .temp [llength $temperatures] times, not once"
    }
    lassign [lindex $libraries 0] - library section
    if {![regexp "^\\.temp\\s+($number)\\s*\$" [lindex $temperatures 0] - temperature]} {
        error "characterisation: '[lindex $temperatures 0]' is not '.temp number'"
    }
    set supplies [lsort -unique -real [lmap line [regexp -all -inline -line {^\.param\s+vdd\s*=.*$} $deck] {
        if {![regexp "^\\.param\\s+vdd\\s*=\\s*($number)\\s*\$" $line - value]} {
            error "characterisation: '$line' is not '.param vdd = number'"
        }
        set value
    }]]
    if {[llength $supplies] != 1} {
        error "characterisation: the deck sets vdd to [llength $supplies] values, not one"
    }
    dict create library $library section $section temperature $temperature vdd [lindex $supplies 0]
}

# Both stacks of a mirror, biased at the bench's V(IN), V(CASC) and V(OUT).
# Every role is one instance with the cell's w, l, ng and m.  Vds comes from
# the node voltages of this deck and Vdsat from the model.
proc characterisation::stacks {name devices corner bias} {
    variable folder
    variable kit
    file mkdir $folder
    set path [file join $folder stacks_$name.sp]
    set osdi [file join $kit libs.tech ngspice osdi psp103.osdi]
    set model [dict get $devices output_mirror model]
    set polarity [expr {$model eq "sg13_lv_nmos" ? 1 : -1}]
    set rail [expr {$polarity > 0 ? 0 : "vdd"}]
    set voltage [dict merge $bias [dict create 0 0 vdd [dict get $corner vdd]]]
    set topology [list \
        output_cascode    out             casc output_inner \
        output_mirror     output_inner    in   $rail \
        reference_cascode in              casc reference_inner \
        reference_mirror  reference_inner in   $rail]

    # deck
    set lines [list "* stacks of $name" \
        ".lib [dict get $corner library] [dict get $corner section]" \
        ".temp [dict get $corner temperature]"]
    foreach {role drain gate source} $topology {
        set size [dict get $devices $role]
        lappend lines [format "X%s %s %s %s %s %s w=%gu l=%gu ng=%d m=%d" $role $drain $gate $source $rail \
            $model [dict get $size w] [dict get $size l] [dict get $size ng] [dict get $size m]]
    }
    foreach node {vdd in casc out} {
        lappend lines "V$node $node 0 [dict get $voltage $node]"
    }
    set names {output_inner_v reference_inner_v output_cascode_gm output_cascode_gmb \
        output_cascode_gds output_mirror_gds}
    lappend lines ".control" "set num_threads = 1" "pre_osdi $osdi" "set numdgt = 10" "op" \
        "let output_inner_v = v(output_inner)" \
        "let reference_inner_v = v(reference_inner)"
    foreach parameter {gm gmb gds} {
        lappend lines "let output_cascode_$parameter = @n.xoutput_cascode.n$model\[$parameter\]"
    }
    lappend lines "let output_mirror_gds = @n.xoutput_mirror.n$model\[gds\]"
    foreach {role drain gate source} $topology {
        lappend lines "let ${role}_vdss = @n.x$role.n$model\[vdss\]"
        lappend names ${role}_vdss
    }
    lappend lines "print [join $names]" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle

    # figures
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "characterisation: ngspice failed on $path: [string range $output end-400 end]"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name [characterisation::figure $output $name]
    }
    dict set voltage output_inner [dict get $result output_inner_v]
    dict set voltage reference_inner [dict get $result reference_inner_v]
    foreach {role drain gate source} $topology {
        set vds [expr {$polarity * ([dict get $voltage $drain] - [dict get $voltage $source])}]
        dict set result ${role}_vds $vds
        dict set result ${role}_margin_mv [expr {($vds - [dict get $result ${role}_vdss]) * 1e3}]
    }
    return $result
}

# Log, deck and post-processed log of one bench at one corner, from its fixture
proc characterisation::bench_run {bench corner} {
    set name ${bench}_$corner
    dict create log [fixture::content $name run.out] deck [fixture::deck $name] \
        post [fixture::content $name post.out]
}

# Stacks of a bench's cell at the corner and node voltages of one run
proc characterisation::hand_point {bench run} {
    set cell yc_$bench
    set netlist [characterisation::read_text [file join $::root build netlist $cell.spice]]
    set bias [dict create]
    foreach node {in casc out} {
        dict set bias $node [characterisation::figure [dict get $run log] ${node}_v]
    }
    characterisation::stacks $bench [characterisation::cell_devices $netlist $cell] \
        [characterisation::corner [dict get $run deck]] $bias
}

# Whether LOW <= VALUE <= HIGH
proc characterisation::inside {value low high} {
    expr {$value >= $low && $value <= $high}
}

# ----------------------------------------------------------------------------
#  Mirror post-processing on a small netlist
# ----------------------------------------------------------------------------
# Two fingers a side; X2 and X6 have drain and source swapped, as the
# extractor writes them.

set mirror_netlist {* cells
.subckt yc_mirror_n IN OUT CASC S B
X1 xr IN S B sg13_lv_nmos w=2u l=1u
X2 S IN xr B sg13_lv_nmos w=2u l=1u
X3 xo IN S B sg13_lv_nmos w=2u l=1u
X4 xo IN S B sg13_lv_nmos w=2u l=1u
X5 IN CASC xr B sg13_lv_nmos w=2u l=0.5u
X6 xr CASC IN B sg13_lv_nmos w=2u l=0.5u
X7 OUT CASC xo B sg13_lv_nmos w=2u l=0.5u
X8 OUT CASC xo B sg13_lv_nmos w=2u l=0.5u
X9 S S S B sg13_lv_nmos w=2u l=1u
.ends}

proc mirror_log {{changes {}}} {
    set values {
        x9 {0 0.11} x8 {0.42 0.12} x7 {0.42 0.12} x6 {0.16 0.13} x5 {0.16 0.13}
        x4 {0.18 0.14} x3 {0.18 0.14} x2 {0.17 0.14} x1 {0.17 0.14}
    }
    set values [dict merge $values $changes]
    set lines {}
    foreach {one two three} [dict keys $values] {
        set columns [lmap device [list $one $two $three] {
            if {$device eq ""} { continue } else { set device }
        }]
        lappend lines " PSP103VA: A simulator independent device loaded with OSDI"
        lappend lines "     device [join [lmap device $columns { format %-21s n.xmirror.$device.nsg13_l }]]"
        lappend lines "      model [join [lmap device $columns { format %-21s xmirror.$device:sg13g2_lv }]]"
        foreach index {0 1} name {vds vdss} {
            lappend lines [format "%11s %s" $name [join [lmap device $columns {
                format %21s [lindex [dict get $values $device] $index]
            }]]]
        }
        lappend lines ""
    }
    join $lines \n
}

test characterisation-mirror-roles "fingers sorted by their nets, swapped ones too" -body {
    mirror::report [mirror_log] $mirror_netlist yc_mirror_n
} -result {reference mirror: 2 fingers, least margin on x1 at vds 170.0 mV
margin_reference_mirror_mv = 30.00
output mirror: 2 fingers, least margin on x3 at vds 180.0 mV
margin_output_mirror_mv = 40.00
reference cascode: 2 fingers, least margin on x5 at vds 160.0 mV
margin_reference_cascode_mv = 30.00
output cascode: 2 fingers, least margin on x7 at vds 420.0 mV
margin_output_cascode_mv = 300.00}

test characterisation-mirror-least "the least margin of a side is reported" -body {
    set report [mirror::report [mirror_log {x4 {0.15 0.14}}] $mirror_netlist yc_mirror_n]
    list [regexp -line {^output mirror: 2 fingers, least margin on x4 } $report] \
        [characterisation::figure $report margin_output_mirror_mv]
} -result {1 10.00}

test characterisation-mirror-least-first "the same margins swapped name the other finger" -body {
    set report [mirror::report [mirror_log {x3 {0.15 0.14}}] $mirror_netlist yc_mirror_n]
    list [regexp -line {^output mirror: 2 fingers, least margin on x3 } $report] \
        [characterisation::figure $report margin_output_mirror_mv]
} -result {1 10.00}

test characterisation-mirror-missing "a finger missing from the log fails" -body {
    set text [string map {"n.xmirror.x4.nsg13_l" "n.xmirror.x10.nsg13_l"} [mirror_log]]
    catch {mirror::report $text $mirror_netlist yc_mirror_n} message
    set message
} -result {mirror: the log has no vds of x4}

test characterisation-mirror-garbled "a garbled value fails" -body {
    set text [string map {0.42 0.4#2} [mirror_log]]
    catch {mirror::report $text $mirror_netlist yc_mirror_n} message
    string match "mirror: line * has 0.4#2 for vds of x8" $message
} -result 1

test characterisation-mirror-short-row "a row shorter than its device line fails" -body {
    set text [regsub -line {^(\s+vdss\s+\S+\s+\S+)\s+\S+$} [mirror_log] {\1}]
    catch {mirror::report $text $mirror_netlist yc_mirror_n} message
    string match "mirror: line * does not match its device line: vdss *" $message
} -result 1

test characterisation-mirror-stray "a device that fits no role fails" -body {
    set netlist [string map {"X8 OUT CASC xo" "X8 OUT IN xo"} $mirror_netlist]
    catch {mirror::report [mirror_log] $netlist yc_mirror_n} message
    set message
} -result {mirror: device x8 (out in xo) fits no role}

test characterisation-mirror-no-cell "a netlist without the cell fails" -body {
    catch {mirror::report [mirror_log] $mirror_netlist yc_mirror_p} message
    set message
} -result {mirror: the netlist has no subcircuit yc_mirror_p}

test characterisation-mirror-empty-log "an empty log fails" -body {
    catch {mirror::report "" $mirror_netlist yc_mirror_n} message
    string match "mirror: the log has no * of x*" $message
} -result 1

test characterisation-mirror-extra "a device that the netlist lacks fails" -body {
    set text "[mirror_log]\n     device n.xmirror.x10.nsg13_l\n        vds 0.1\n       vdss 0.1"
    catch {mirror::report $text $mirror_netlist yc_mirror_n} message
    set message
} -result {mirror: the log names device x10, which the netlist lacks}

test characterisation-mirror-command "the command fails on a missing log" -body {
    set missing [file join $root tests cases no_such.log]
    list [catch {exec tclsh [file join $root bench mirror_post.tcl] yc_mirror_n $missing $missing} message] \
        [string match "*no_such.log*" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Fingers below saturation
# ----------------------------------------------------------------------------
# PSP prints vds and vdss as magnitudes for both types, so a finger out of
# saturation shows only as vds below vdss.  The ss_hot output holds the values
# that bench/mirror_n.sp gave at ss_hot, two fingers a role.

test characterisation-mirror-negative-n "NMOS margins below saturation keep their sign" -body {
    mirror::report [characterisation::read_text [file join $characterisation::cases mirror_n_ss_hot.out]] \
        $mirror_netlist yc_mirror_n
} -result {reference mirror: 2 fingers, least margin on x1 at vds 166.7 mV
margin_reference_mirror_mv = -11.56
output mirror: 2 fingers, least margin on x3 at vds 182.7 mV
margin_output_mirror_mv = 4.39
reference cascode: 2 fingers, least margin on x5 at vds 149.7 mV
margin_reference_cascode_mv = -12.84
output cascode: 2 fingers, least margin on x7 at vds 417.3 mV
margin_output_cascode_mv = 259.71}

test characterisation-mirror-negative-p "PMOS margins below saturation keep their sign" -body {
    mirror::report [characterisation::read_text [file join $characterisation::cases mirror_p_saturation.out]] \
        [characterisation::read_text [file join $characterisation::cases mirror_p_cells.spice]] yc_mirror_p
} -result {reference mirror: 2 fingers, least margin on x2 at vds 295.0 mV
margin_reference_mirror_mv = -6.00
output mirror: 2 fingers, least margin on x3 at vds 305.0 mV
margin_output_mirror_mv = 30.80
reference cascode: 2 fingers, least margin on x5 at vds 280.0 mV
margin_reference_cascode_mv = -15.00
output cascode: 2 fingers, least margin on x7 at vds 295.0 mV
margin_output_cascode_mv = 66.30}

test characterisation-mirror-negative-least "the finger below saturation is the least, not the one nearest the edge" -body {
    set report [mirror::report [mirror_log {x3 {0.16 0.18} x4 {0.185 0.18}}] $mirror_netlist yc_mirror_n]
    list [regexp -line {^output mirror: 2 fingers, least margin on x3 } $report] \
        [characterisation::figure $report margin_output_mirror_mv]
} -result {1 -20.00}

test characterisation-mirror-negative-least-first "the same margins swapped name the other finger" -body {
    set report [mirror::report [mirror_log {x4 {0.16 0.18} x3 {0.185 0.18}}] $mirror_netlist yc_mirror_n]
    list [regexp -line {^output mirror: 2 fingers, least margin on x4 } $report] \
        [characterisation::figure $report margin_output_mirror_mv]
} -result {1 -20.00}

test characterisation-mirror-just-below "10 uV below saturation prints as negative" -body {
    set report [mirror::report [mirror_log {x1 {0.13999 0.14} x2 {0.13999 0.14}}] $mirror_netlist yc_mirror_n]
    characterisation::figure $report margin_reference_mirror_mv
} -result -0.01

# ----------------------------------------------------------------------------
#  Device sizes from the cell's netlist
# ----------------------------------------------------------------------------

set characterisation::schematic [characterisation::read_text \
    [file join $characterisation::cases mirror_schematic.spice]]

test characterisation-cell-sizes "w, l, ng and m of each role, a continued card too" -body {
    set roles [characterisation::cell_devices $characterisation::schematic yc_mirror_n]
    join [lmap role $mirror::roles {
        list $role {*}[lmap key {model w l ng m} { dict get $roles $role $key }]
    }] \n
} -result {reference_mirror sg13_lv_nmos 2 1 1 4
output_mirror sg13_lv_nmos 3 1.5 2 20
reference_cascode sg13_lv_nmos 2 0.5 1 6
output_cascode sg13_lv_nmos 2.5 0.45 1 10}

test characterisation-cell-no-role "a netlist without an output cascode fails" -body {
    set text [regsub -line {^XCO .*\n\+.*$} $characterisation::schematic {}]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: the netlist has no output cascode}

test characterisation-cell-two "two devices in one role fail" -body {
    set text [string map {"XR XR IN S B" "XR XR IN S B sg13_lv_nmos w=2u l=1u ng=1 m=4\nXR2 XR IN S B"} \
        $characterisation::schematic]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: two devices of the cell are the reference mirror}

test characterisation-cell-garbled "a garbled width fails" -body {
    set text [string map {w=3u w=3#u} $characterisation::schematic]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: device xo has w=3#u, not a length in um}

test characterisation-cell-no-length "a device without l fails" -body {
    set text [string map {" l=0.45u" ""} $characterisation::schematic]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: device xco has no l}

test characterisation-cell-garbled-count "a garbled finger count fails" -body {
    set text [string map {m=20 m=2.0} $characterisation::schematic]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: device xo has m=2.0, not a count}

test characterisation-cell-stray "a device that fits no role fails" -body {
    set text [string map {"XCO OUT CASC XO" "XCO OUT IN XO"} $characterisation::schematic]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: device xco (out in xo) fits no role}

test characterisation-cell-loose-mirror "a mirror device that drains into no cascode fails" -body {
    set text [string map {"XO XO IN S B" "XO XQ IN S B"} $characterisation::schematic]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: mirror device xo drains into xq, which no cascode sources}

test characterisation-cell-mixed "a PMOS among NMOS devices fails" -body {
    set text [string map {"XCR IN CASC XR B sg13_lv_nmos" "XCR IN CASC XR B sg13_lv_pmos"} \
        $characterisation::schematic]
    catch {characterisation::cell_devices $text yc_mirror_n} message
    set message
} -result {characterisation: the mirror devices are sg13_lv_nmos, sg13_lv_pmos, not all sg13_lv_nmos or all sg13_lv_pmos}

test characterisation-cell-missing "a netlist without the cell fails" -body {
    catch {characterisation::cell_devices $characterisation::schematic yc_mirror_p} message
    set message
} -result {characterisation: the netlist has no subcircuit yc_mirror_p}

# ----------------------------------------------------------------------------
#  Corner of a signoff deck
# ----------------------------------------------------------------------------

set characterisation::deck {* run at ss, 1.2 V, 125 C, res wcs, cap wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.temp 125
.param vdd=1.2
.include cells.spice
.param vdd=1.2
.end}

test characterisation-corner "model section, temperature and supply of a deck" -body {
    characterisation::corner $characterisation::deck
} -result {library /kit/models/cornerMOSlv.lib section mos_ss temperature 125 vdd 1.2}

test characterisation-corner-no-models "a deck without cornerMOSlv.lib fails" -body {
    catch {characterisation::corner [regsub -line {^.*cornerMOSlv.*$} $characterisation::deck {}]} message
    set message
} -result {characterisation: the deck loads cornerMOSlv.lib 0 times, not once}

test characterisation-corner-two-supplies "a deck with two supplies fails" -body {
    catch {characterisation::corner [string map {"cells.spice\n.param vdd=1.2" "cells.spice\n.param vdd=1.08"} \
        $characterisation::deck]} message
    set message
} -result {characterisation: the deck sets vdd to 2 values, not one}

test characterisation-corner-garbled "a garbled temperature fails" -body {
    catch {characterisation::corner [string map {".temp 125" ".temp 125C"} $characterisation::deck]} message
    set message
} -result {characterisation: '.temp 125C' is not '.temp number'}

# ----------------------------------------------------------------------------
#  Readers of this file
# ----------------------------------------------------------------------------

test characterisation-figure-missing "a figure missing from a log fails" -body {
    catch {characterisation::figure "in_v = 0.3\n" rout_mohm} message
    set message
} -result {characterisation: the log has no rout_mohm line}

test characterisation-figure-garbled "a garbled figure fails" -body {
    catch {characterisation::figure "rout_mohm = 0.5#8\n" rout_mohm} message
    set message
} -result {characterisation: 'rout_mohm = 0.5#8' is not 'rout_mohm = number'}

test characterisation-kit-missing "a model file without the parameter fails" -body {
    catch {characterisation::kit_parameter ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n" \
        sg13g2_lv_pmos_delvto_mm} message
    set message
} -result {characterisation: the model file sets sg13g2_lv_pmos_delvto_mm 0 times, not once}

test characterisation-kit-garbled "a garbled model parameter fails" -body {
    catch {characterisation::kit_parameter ".param sg13g2_lv_pmos_delvto_mm = 2.2m\n" \
        sg13g2_lv_pmos_delvto_mm} message
    set message
} -result {characterisation: '.param sg13g2_lv_pmos_delvto_mm = 2.2m' is not '.param sg13g2_lv_pmos_delvto_mm = number'}

test characterisation-row-missing "values.csv without the row fails" -body {
    catch {characterisation::row_value "row,where,value,unit,netlist\n" pair_offset} message
    set message
} -result {characterisation: values.csv holds row pair_offset 0 times, not once}

test characterisation-row-garbled "a garbled row fails" -body {
    catch {characterisation::row_value "pair_offset,\"tt\",n/a,mV,layout\n" pair_offset} message
    string match "characterisation: row pair_offset is garbled: *" $message
} -result 1

# ----------------------------------------------------------------------------
#  Pair offset against Pelgrom
# ----------------------------------------------------------------------------
# The kit draws each device's threshold shift as
# agauss(0, sg13g2_lv_pmos_delvto_mm / sqrt(m * w * l * 1e12), 1), a one-sigma
# value of delvto_mm over the root of the gate area in um2.  So A_VT per device
# is delvto_mm x 1 um, and sigma(Vos) = A_VT sqrt(1/A1 + 1/A2), which is
# A_VT sqrt(2 / (W L)) for equal sides.  The current-factor and dw/dl terms
# are left out.  Thirty samples carry about 13 % sampling error, so the bench
# must lie within 40 %, which a factor of 2 either way fails.

test characterisation-pair-pelgrom "offset sigma of 30 samples against Pelgrom" -body {
    set bench [characterisation::row_value [fixture::content pair_offset_tt values.csv] pair_offset]

    set netlist [fixture::netlist pair_offset_tt]
    set area_1 [characterisation::gate_area $netlist G1]
    set area_2 [characterisation::gate_area $netlist G2]
    set models [file join $characterisation::kit libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    set a_vt [expr {[characterisation::kit_parameter [characterisation::read_text $models] \
        sg13g2_lv_pmos_delvto_mm] * 1e3}]
    set hand [expr {$a_vt * sqrt(1.0 / $area_1 + 1.0 / $area_2)}]

    set ratio [expr {$bench / $hand}]
    puts [format "pair offset: A_VT %.2f mV um, gate areas %.2f and %.2f um2, sigma %.4f mV over 30 samples, Pelgrom %.4f mV, ratio %.3f" \
        $a_vt $area_1 $area_2 $bench $hand $ratio]
    expr {$ratio > 0.6 && $ratio < 1.4}
} -result 1

# ----------------------------------------------------------------------------
#  Mirror output resistance against gm_c ro_c ro_m
# ----------------------------------------------------------------------------
# The estimate leaves out the cascode's body transconductance and the
# ro_c + ro_m term.  Both raise the true value, so the bench must sit at or
# above the estimate and within 1.5 times it.  A factor of 2 fails either way.

proc characterisation::rout_fits {ratio} {
    characterisation::inside $ratio 1.0 1.5
}

test characterisation-rout-window "rout from the estimate to 1.5 times it, and just past each end" -body {
    lmap ratio {0.999 1.0 1.211 1.5 1.501} { characterisation::rout_fits $ratio }
} -result {0 1 1 1 0}

foreach bench {mirror_n mirror_p} {
    test characterisation-rout-$bench "$bench rout at tt against gm_c ro_c ro_m" -body {
        set run [characterisation::bench_run $bench tt]
        set rout [characterisation::figure [dict get $run log] rout_mohm]
        set point [characterisation::hand_point $bench $run]
        set gm [dict get $point output_cascode_gm]
        set gmb [dict get $point output_cascode_gmb]
        set ro_cascode [expr {1.0 / [dict get $point output_cascode_gds]}]
        set ro_mirror [expr {1.0 / [dict get $point output_mirror_gds]}]
        set hand [expr {$gm * $ro_cascode * $ro_mirror / 1e6}]

        set ratio [expr {$rout / $hand}]
        puts [format "%s rout: bench %.4f Mohm, gm_c %.4f mS, gmb_c %.4f mS, ro_c %.2f kohm, ro_m %.2f kohm, hand %.4f Mohm, ratio %.3f" \
            $bench $rout [expr {$gm * 1e3}] [expr {$gmb * 1e3}] [expr {$ro_cascode / 1e3}] \
            [expr {$ro_mirror / 1e3}] $hand $ratio]
        characterisation::rout_fits $ratio
    } -result 1
}

# ----------------------------------------------------------------------------
#  Mirror margins against the stacks alone
# ----------------------------------------------------------------------------
# At ss_hot both yc_mirror_n reference devices sit below saturation, so a
# margin that lost its sign fails here.  The stacks carry the bench's bias,
# so the figures differ only by the print resolution of 0.01 mV and the
# junctions and dummies of the extracted cell.  A tolerance of 0.1 mV is 40
# times below the smallest margin, 4.39 mV, so a factor of 2 or a swapped
# sign fails.

proc characterisation::margin_agrees {measured hand} {
    characterisation::inside $measured [expr {$hand - 0.1}] [expr {$hand + 0.1}]
}

test characterisation-margin-window "margins within 0.1 mV, a swapped sign and a factor of 2 fail" -body {
    lmap measured {-11.56 -11.65 -11.68 11.56 -23.12 -5.78} {
        characterisation::margin_agrees $measured -11.566
    }
} -result {1 1 0 0 0 0}

foreach bench {mirror_n mirror_p} {
    test characterisation-margin-$bench "$bench margins at ss_hot against the stacks alone" -body {
        set run [characterisation::bench_run $bench ss_hot]
        set point [characterisation::hand_point $bench $run]
        set misses {}
        foreach role $mirror::roles {
            set measured [characterisation::figure [dict get $run post] margin_${role}_mv]
            set hand [dict get $point ${role}_margin_mv]
            puts [format "%s %s margin at ss_hot: bench %.2f mV, stacks %.3f mV, vds %.2f mV" \
                $bench [string map {_ " "} $role] $measured $hand [expr {[dict get $point ${role}_vds] * 1e3}]]
            if {![characterisation::margin_agrees $measured $hand]} {
                lappend misses $role
            }
        }
        set misses
    } -result {}
}
