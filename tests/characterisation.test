# ============================================================================
#  characterisation.test  Pair offset and mirror resistance against hand figures
# ============================================================================

source [file join $root bench mirror_post.tcl]

namespace eval characterisation {
    variable config [file join $root signoff mdac.toml]
    variable runs [file join $root build signoff]
    variable folder [file join $root build characterisation]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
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

# gm and gds of the output cascode and gds of the output mirror device,
# biased at the bench's node voltages: one finger row each, as in the schematic
proc characterisation::output_devices {type fingers bias} {
    variable folder
    variable kit
    file mkdir $folder
    set path [file join $folder rout_$type.sp]
    set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
    set osdi [file join $kit libs.tech ngspice osdi psp103.osdi]
    set rail [expr {$type eq "nmos" ? 0 : "vdd"}]
    set lines [list "* output devices of the $type mirror" \
        ".lib $models mos_tt" ".temp 27" \
        "Xcascode out casc inner $rail sg13_lv_$type w=2u l=0.5u ng=1 m=$fingers" \
        "Xmirror inner in $rail $rail sg13_lv_$type w=2u l=1u ng=1 m=$fingers" \
        "Vdd vdd 0 1.2"]
    foreach node {in casc out} {
        lappend lines "V$node $node 0 [dict get $bias $node]"
    }
    lappend lines ".control" "pre_osdi $osdi" "set numdgt = 10" "op" \
        "let cascode_gm = @n.xcascode.nsg13_lv_$type\[gm\]" \
        "let cascode_gds = @n.xcascode.nsg13_lv_$type\[gds\]" \
        "let mirror_gds = @n.xmirror.nsg13_lv_$type\[gds\]" \
        "print cascode_gm cascode_gds mirror_gds" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "characterisation: ngspice failed on $path: [string range $output end-400 end]"
    }
    set result [dict create]
    foreach name {cascode_gm cascode_gds mirror_gds} {
        dict set result $name [characterisation::figure $output $name]
    }
    return $result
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
    exec signoff sim $characterisation::config pair_offset --corner tt --samples 30 2>@1
    set spec [file join $characterisation::runs mdac.sim.pair_offset spec]
    set bench [characterisation::row_value [characterisation::read_text [file join $spec values.csv]] pair_offset]

    set netlist [characterisation::read_text [file join $spec pair_offset tt_sample_1 cells.spice]]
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

foreach {bench type fingers} {mirror_n nmos 20 mirror_p pmos 20} {
    test characterisation-rout-$bench "$bench rout at tt against gm_c ro_c ro_m" -body {
        exec signoff sim $characterisation::config $bench --corner tt 2>@1
        set log [characterisation::read_text \
            [file join $characterisation::runs mdac.sim.$bench spec $bench tt run.log]]
        set rout [characterisation::figure $log rout_mohm]
        set bias [dict create]
        foreach node {in casc out} {
            dict set bias $node [characterisation::figure $log ${node}_v]
        }

        set point [characterisation::output_devices $type $fingers $bias]
        set gm [dict get $point cascode_gm]
        set ro_cascode [expr {1.0 / [dict get $point cascode_gds]}]
        set ro_mirror [expr {1.0 / [dict get $point mirror_gds]}]
        set hand [expr {$gm * $ro_cascode * $ro_mirror / 1e6}]

        set ratio [expr {$rout / $hand}]
        puts [format "%s rout: bench %.4f Mohm, gm_c %.4f mS, ro_c %.2f kohm, ro_m %.2f kohm, hand %.4f Mohm, ratio %.3f" \
            $bench $rout [expr {$gm * 1e3}] [expr {$ro_cascode / 1e3}] [expr {$ro_mirror / 1e3}] $hand $ratio]
        expr {$ratio > 0.9 && $ratio < 1.5}
    } -result 1
}
