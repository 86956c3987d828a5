# ============================================================================
#  mdac.test  MDAC floor plan, own extraction and wiring figures
# ============================================================================

source [file join $root scripts wiring.tcl]
source [file join $root lib yc_mdac3.tcl]
source [file join $root bench mdac_oppoint.tcl]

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

# ----------------------------------------------------------------------------
#  Op-amp devices in the merged extraction
# ----------------------------------------------------------------------------
# The MDAC benches must judge the margins of exactly the yc_ota devices that
# the ota bench judges.  tests/cases/mdac_opamp.spice holds op-amp devices on
# top-level nets only, one on an unnamed net and devices of other cells of
# the same sizes.

# A "show n : vds vdss" table over every device of yc_mdac3 in a netlist,
# each at 200 mV of margin unless margins gives DEVICE {vds vdss}
proc opamp_log {text {margins {}}} {
    set header device
    set vds vds
    set vdss vdss
    foreach device [dict keys [oppoint::devices $text yc_mdac3 test]] {
        set pair {0.3 0.1}
        if {[dict exists $margins $device]} { set pair [dict get $margins $device] }
        append header " n.xdut.$device.nsg13_lv_nm"
        append vds " [lindex $pair 0]"
        append vdss " [lindex $pair 1]"
    }
    join [list $header $vds $vdss] \n
}

proc opamp_text {name} {
    set handle [open [case $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Count and sorted names of the margin lines of a netlist
proc opamp_judged {text} {
    set lines [mdac::margin_lines [opamp_log $text] $text test]
    set names {}
    foreach line [lrange $lines 1 end] {
        regexp {^margin_(\S+) =} $line - name
        lappend names $name
    }
    list [lindex $lines 0] [lsort -dictionary $names]
}

test mdac-opamp-top-level "op-amp devices on top-level and unnamed nets are judged, other cells' are not" -body {
    opamp_judged [opamp_text mdac_opamp.spice]
} -result {{margin_devices = 5} {x1 x5 x6 x7 x8}}

test mdac-opamp-least "the least margin on a device with top-level nets only, in both orders" -body {
    set text [opamp_text mdac_opamp.spice]
    set first [mdac::with_margins [opamp_log $text {x6 {0.25 0.20} x8 {0.30 0.22}}] $text test]
    set second [mdac::with_margins [opamp_log $text {x6 {0.30 0.22} x8 {0.25 0.20}}] $text test]
    list [mdac::least_margin $first test] [mdac::least_margin $second test]
} -result {{50.000 x6} {50.000 x8}}

proc ota_bench_items {} {
    set handle [open [file join $::root signoff mdac.toml] r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^post\s*=\s*"tclsh bench/ota_post.tcl yc_ota xota ([^"]*)"} $text - items]} {
        error "signoff/mdac.toml has no post line of the ota bench"
    }
    return $items
}

test mdac-opamp-count "the MDAC benches judge as many op-amp devices as the ota bench" -body {
    set text [read [open [file join $root build own yc_mdac3.spice]]]
    set ota [read [open [file join $root build own yc_ota.spice]]]
    set devices [oppoint::devices $ota yc_ota ota]
    lassign [oppoint::left_out $devices yc_ota [ota_bench_items] ota] triode gates
    set ota_count [dict size [oppoint::judged $devices $triode $gates]]
    set lines [mdac::margin_lines [opamp_log $text] $text test]
    regexp {^margin_devices = (\d+)$} [lindex $lines 0] - mdac_count
    puts "op-amp devices judged: MDAC $mdac_count, ota bench $ota_count"
    list [expr {$mdac_count == $ota_count}] [expr {[llength [lsort -unique $lines]] == $mdac_count + 1}]
} -result {1 1}

test mdac-opamp-left-out "the MDAC benches leave out the op-amp devices that the ota bench does" -body {
    expr {[string tolower $mdac::left_out] eq [string tolower [ota_bench_items]]}
} -result 1

test mdac-opamp-ports "the port nets of the op-amp are those of the design" -body {
    set ota [read [open [file join $root design yc_ota.spice]]]
    set stage [read [open [file join $root design yc_mdac3.spice]]]
    regexp -line {^\.subckt yc_ota (.*)$} $ota - ports
    regexp -line {^Xota\s+(.*) yc_ota$} $stage - nets
    set design {}
    foreach port $ports net $nets { lappend design $port $net }
    expr {$design eq [string trim [regsub -all {\s+} $mdac::ports " "]]}
} -result 1

# ----------------------------------------------------------------------------
#  Broken netlists
# ----------------------------------------------------------------------------

proc opamp_failure {text} {
    if {[catch {mdac::margin_lines [opamp_log $text] $text test} message]} { return $message }
    return accepted
}

test mdac-opamp-lost "an op-amp device missing from the MDAC fails" -body {
    opamp_failure [regsub -line {^X6 .*$} [opamp_text mdac_opamp.spice] ""]
} -result {test: the netlist lacks 1 of the op-amp's 8 devices, the first x5 (sg13_lv_pmos w=4.15u l=0.5u m=2)}

test mdac-opamp-net "an op-amp device on another net fails" -body {
    list [opamp_failure [string map {"xota.VCN a_32335" "xota.VCNX a_32335"} [opamp_text mdac_opamp.spice]]] \
         [opamp_failure [string map {"xota.VCN a_32335_22601#" "xota.VCN a_1_1#"} [opamp_text mdac_opamp.spice]]]
} -result {{test: the op-amp's 8 devices do not fit the nets of the netlist} {test: the op-amp's 8 devices do not fit the nets of the netlist}}

test mdac-opamp-none "a netlist without the op-amp fails" -body {
    opamp_failure [regsub -all -line {^X[1-8] .*$} [opamp_text mdac_opamp.spice] ""]
} -result {test: the netlist has no device of the op-amp}

test mdac-opamp-port "an op-amp port without a net in the MDAC fails" -body {
    opamp_failure [string map {"yc_ota OUTP" "yc_ota OUTQ OUTP"} [opamp_text mdac_opamp.spice]]
} -result {test: port OUTQ of yc_ota has no net in the MDAC}

test mdac-opamp-no-extraction "a netlist without yc_ota and no extraction of it fails" -setup {
    set saved $mdac::own_ota
    set mdac::own_ota [file join $root build own no_such_ota.spice]
} -body {
    set text [regsub {\.subckt yc_ota.*} [opamp_text mdac_opamp.spice] ""]
    string match "test: cannot read the op-amp's extraction: couldn't open *no_such_ota.spice*" [opamp_failure $text]
} -cleanup {
    set mdac::own_ota $saved
} -result 1

test mdac-opamp-steps "a search cut short by its step count fails" -setup {
    set saved $mdac::steps
    set mdac::steps 3
} -body {
    opamp_failure [opamp_text mdac_opamp.spice]
} -cleanup {
    set mdac::steps $saved
} -result {test: the op-amp's devices were not placed within 3 steps}

