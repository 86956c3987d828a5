# ============================================================================
#  mdac.test  MDAC floor plan, own extraction and wiring figures
# ============================================================================

source [file join $root scripts wiring.tcl]
source [file join $root lib yc_mdac3.tcl]

set magic_rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc mdac_error {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return accepted
}

proc case {name} {
    file join $::root tests cases $name
}

# ----------------------------------------------------------------------------
#  Wiring reader
# ----------------------------------------------------------------------------

test wiring-value "capacitor values with and without a unit, and garbled ones" -body {
    list [format %.3g [wiring::value 10f]] [format %.3g [wiring::value 4000a]] [format %.3g [wiring::value 1.5e-15]] \
         [mdac_error {wiring::value 3q}] [mdac_error {wiring::value f10}]
} -result {1e-14 4e-15 1.5e-15 {wiring: capacitor value '3q' has an unknown unit} {wiring: capacitor value 'f10' is not a number}}

test wiring-net "a capacitor between two pieces of one net counts for neither, in both orders" -body {
    set caps [wiring::capacitors [case wiring_cell.spice] yc_cell]
    list [format %.1f [expr {[wiring::on_net $caps {TOP_A TOP_B}] * 1e15}]] \
         [format %.1f [expr {[wiring::on_net $caps {TOP_B TOP_A}] * 1e15}]] \
         [format %.1f [expr {[wiring::on_net $caps {TOP_A}] * 1e15}]] \
         [format %.1f [expr {[wiring::on_net $caps {TOP_B}] * 1e15}]]
} -result {7.0 7.0 10.0 11.0}

test wiring-substrate "a capacitor marked as floating to the substrate is read" -body {
    set caps [wiring::capacitors [case wiring_mdac.spice] yc_mdac3]
    format %.1f [expr {[wiring::on_net $caps SUMP] * 1e15}]
} -result 12.5

test wiring-broken "a garbled line, a wrong unit, a missing file, another cell and an unknown net fail" -body {
    list [mdac_error {wiring::capacitors [case wiring_garbled.spice] yc_cell}] \
         [mdac_error {wiring::capacitors [case wiring_unit.spice] yc_cell}] \
         [string match "wiring: cannot read *" [mdac_error {wiring::capacitors [case no_such.spice] yc_cell}]] \
         [string match "wiring: * holds no subcircuit yc_ota" [mdac_error {wiring::capacitors [case wiring_cell.spice] yc_ota}]] \
         [mdac_error {wiring::on_net [wiring::capacitors [case wiring_cell.spice] yc_cell] NB}]
} -result {{wiring: tests/cases/wiring_garbled.spice: capacitor line 'C1 TOP_A VCM' is not C a b value} {wiring: capacitor value '3q' has an unknown unit} 1 1 {wiring: no capacitor touches NB}} -setup {
    set saved [pwd]
    cd $root
    proc case {name} { file join tests cases $name }
} -cleanup {
    cd $saved
    proc case {name} { file join $::root tests cases $name }
}

test wiring-stray "a shield node left apart from VCM is found, the built MDAC has none" -body {
    list [wiring::stray_shields [case wiring_mdac.spice]] \
         [wiring::stray_shields [file join $root build own yc_mdac3.spice]]
} -result {xarray.VCM {}}

test wiring-floating "metal that only capacitors touch is found, a port is not, the built MDAC has none" -body {
    list [wiring::floating_nodes [case wiring_floating.spice] yc_mdac3] \
         [wiring::floating_nodes [file join $root build own yc_mdac3.spice] yc_mdac3] \
         [mdac_error {wiring::floating_nodes [case wiring_floating.spice] yc_ota}]
} -result {m4_31340_9904# {} {wiring: tests/cases/wiring_floating.spice holds no subcircuit yc_ota}} -setup {
    set saved [pwd]
    cd $root
    proc case {name} { file join tests cases $name }
} -cleanup {
    cd $saved
    proc case {name} { file join $::root tests cases $name }
}

# ----------------------------------------------------------------------------
#  Loop bench wiring against the extraction
# ----------------------------------------------------------------------------

proc loop_params {} {
    set text [read [open [file join $::root bench loop.sp]]]
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^\.param (cwire_\w+)\s*=\s*([0-9.]+)f} $text] {
        dict set result $name $value
    }
    return $result
}

test loop-wiring-current "the loop bench's wiring values equal a fresh reading within 1 fF" -body {
    set fresh [wiring::run [file join $root build own]]
    set params [loop_params]
    set stale {}
    foreach {net param} {SUMP cwire_sump SUMN cwire_sumn VOUTP cwire_outp VOUTN cwire_outn CFP cwire_cfp CFN cwire_cfn} {
        if {![dict exists $params $param]} {
            lappend stale "$param missing"
        } elseif {abs([dict get $params $param] - [dict get $fresh $net]) > 1.0} {
            lappend stale [format "%s %.1f against %.1f" $param [dict get $params $param] [dict get $fresh $net]]
        }
    }
    set stale
} -result {}

# SUMP by hand from the layer constants of the kit's Magic extraction rules
# (aF/um2 and aF/um).  The bus is 0.21 um of Metal5 from the leftmost top
# plate (11.70 um) to INN (153.00 um) plus end caps, 141.61 um, over the
# Metal4 floor (67.225 area, 49.517 fringe on each side) with a guard line
# 0.99 um away on each side (53.129 / (0.99 + 0.021)).  Two Metal3 drops of
# 19.26 um and ten climbs of 1.50 um run under Metal4 (67.225 area, 40.019
# fringe on each side).
#   bus   141.61 * (0.21 * 67.225 + 2 * 49.517 + 2 * 52.551) = 30.90 fF
#   drops (2 * 19.26 + 10 * 1.50) * (0.21 * 67.225 + 2 * 40.019) = 5.05 fF
# The bank's own SUM lines and the vias are left out, so the extraction must
# lie above the 35.95 fF and well below twice it.

test wiring-hand "SUMP wiring against the hand figure of its bus, drops and climbs" -body {
    set hand [expr {141.61 * (0.21 * 67.225 + 2 * 49.517 + 2 * 53.129 / (0.99 + 0.021)) / 1000.0 \
                    + (2 * 19.26 + 10 * 1.50) * (0.21 * 67.225 + 2 * 40.019) / 1000.0}]
    set extracted [dict get [wiring::run [file join $root build own]] SUMP]
    set ratio [expr {$extracted / $hand}]
    list [format %.2f $hand] [expr {$ratio > 1.0 && $ratio < 1.6}]
} -result {35.95 1}

# ----------------------------------------------------------------------------
#  Own extraction
# ----------------------------------------------------------------------------

proc netlist_totals {path} {
    set farad 0.0
    set devices 0
    foreach line [split [read [open $path]] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[regexp {^C} $line] && [llength $words] == 4} {
            set farad [expr {$farad + [wiring::value [lindex $words 3]]}]
        } elseif {[regexp {^X} $line] && [lsearch -glob $words sg13_lv_*mos] >= 0} {
            set count 1
            foreach word $words {
                regexp -nocase {^m=([0-9]+)$} $word - count
            }
            incr devices $count
        }
    }
    list $farad $devices
}

# signoff/mdac.toml names the merged netlist for yc_mdac3, and signoff's
# extract then hands that back, so signoff's own Magic extraction is asked
# for through a configuration without that entry.
test extract-second "the merged extraction holds the capacitance and every finger of signoff's" -body {
    set config [file join $root build extract_check.toml]
    set handle [open $config w]
    puts $handle "include = \"signoff/mdac.limits.toml\"\nname = \"extract_check\"\n\[library\]"
    puts $handle "cells = \[\"yc_mdac3\"\]\nlayout = \"build/gds/{cell}.gds\"\nschematic = \"build/netlist/{cell}.spice\""
    close $handle
    set saved [pwd]
    cd $root
    set status [catch {exec signoff extract $config yc_mdac3 2>@1} message]
    cd $saved
    if {$status} { error $message }
    set magic [file join $root build extracted yc_mdac3.spice]
    set header [gets [open $magic]]
    lassign [netlist_totals [file join $root build own yc_mdac3.spice]] own_farad own_devices
    lassign [netlist_totals $magic] farad devices
    list [string match "*extracted by Magic*" $header] [expr {abs($own_farad / $farad - 1.0) < 0.02}] \
         [expr {$own_devices == $devices}] [expr {$devices > 2000}]
} -result {1 1 1 1}

test extract-missing "extraction of a cell that was not built fails" -body {
    set out [file join $root build own no_such_cell.spice]
    set status [catch {exec env EXTRACT_CELL=no_such_cell EXTRACT_OUT=$out magic -dnull -noconsole \
                           -rcfile $magic_rc [file join $root scripts extract.tcl] </dev/null} message]
    list $status [string match "*extract: FAIL: no layout*" $message] [file exists $out]
} -result {1 1 0}

# Builds a patched copy of the MDAC from the built array, op-amp and CMFB
# and returns its merged extraction
proc planted_mdac {name patch} {
    global root magic_rc
    set copy [file join $root build planted $name]
    file delete -force $copy
    file mkdir [file join $copy build mag] [file join $copy build own]
    foreach folder {lib layout scripts} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    foreach cell {yc_caparray yc_ota yc_cmfb} {
        file copy [file join $root build mag $cell.mag] [file join $copy build mag $cell.mag]
    }
    exec patch -s -d $copy -p1 -i [case $patch]
    exec -ignorestderr magic -dnull -noconsole -rcfile $magic_rc [file join $copy layout yc_mdac3.tcl] </dev/null
    set out [file join $copy build own yc_mdac3.spice]
    exec -ignorestderr env EXTRACT_CELL=yc_mdac3 EXTRACT_OUT=$out magic -dnull -noconsole -rcfile $magic_rc \
        [file join $copy scripts extract.tcl] </dev/null
    return $out
}

test extract-shield-planted "an MDAC without its VCM tie leaves the array's shield apart" -body {
    wiring::stray_shields [planted_mdac no_tie mdac_no_vcm_tie.patch]
} -result xarray.VCM

test extract-strip-planted "an MDAC whose floor misses the INP strip leaves the strip floating" -body {
    llength [wiring::floating_nodes [planted_mdac short_floor mdac_short_floor.patch] yc_mdac3]
} -result 1

# ----------------------------------------------------------------------------
#  Floor plan
# ----------------------------------------------------------------------------

test mdac-channel-missing "a channel net without a pin fails" -body {
    mdac_error {yc::mdac::channel {A B} 0 5000 [dict create A {{top 1000}}]}
} -result {yc_mdac3: channel net B has no pin}

test mdac-bank-pins "every bank port has a pin, and no pin lies within 0.7 um of a line from below" -body {
    set plan [yc::mdac::plan]
    set pins [dict get $plan bank_pins]
    set missing {}
    foreach port $yc::bank::ports {
        if {![dict exists $pins $port]} { lappend missing $port }
    }
    set array [yc_caparray_shapes {*}$yc::mdac::array_args]
    set below [list $yc::mdac::riser_x]
    dict for {name rect} [yc::mdac::ports_of $array] {
        if {[string match BOT_P* $name]} { lappend below [expr {[lindex $rect 0] + 250}] }
    }
    for {set index 0} {$index < [llength $yc::mdac::bundle]} {incr index} {
        lappend below [expr {$yc::mdac::bundle_x - $index * $yc::mdac::bundle_pitch}]
    }
    set close {}
    dict for {port x} $pins {
        set x [expr {round($x * 1000) + $yc::mdac::bank_x}]
        foreach other $below {
            if {abs($x - $other) < 700} { lappend close "$port at $x" }
        }
    }
    list $missing $close
} -result {{} {}}
