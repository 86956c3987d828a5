# ============================================================================
#  ota.test  Op-amp bench post-processing
# ============================================================================

source [file join $root bench ota_post.tcl]
source [file join $root tests fixture.tcl]

namespace eval otatest {
    variable netlist [read [open [file join $::root tests cases ota_cells.spice]]]
    variable base {vin_cm 0.4 vo1_cm 0.41 vrep 0.41 vout_cm 0.6 idd_ua 512.0
                   gain_db 81.5 ugf_mhz 230.0 pm_deg 72.0}
    variable margins {x1 {0.31 0.12} x2 {0.30 0.12} x3 {0.32 0.20} x4 {0.42 0.09}
                      x5 {0.001 0.30} x6 {0.0 0.05} x8 {0.002 0.30} x9 {0.0 0.05}}
}

# Log in the form that the deck prints, every value from base unless given
proc otatest::log {{changes {}} {drop {}} {points {}}} {
    variable base
    variable margins
    set figures [dict merge $base $changes]
    set lines {"Circuit: Open-loop gain" ""}
    dict for {name value} $figures {
        if {$name in $drop} { continue }
        lappend lines [format "%s = %.8e" $name $value]
    }
    set table [dict merge $margins $points]
    set header "device"
    set vds "vds"
    set vdss "vdss"
    dict for {device pair} $table {
        if {$device in $drop} { continue }
        append header " n.xota.$device.nsg13_lv_nmos"
        append vds " [lindex $pair 0]"
        append vdss " [lindex $pair 1]"
    }
    lappend lines " Resistor, model ..." $header $vds $vdss
    join $lines \n
}

proc otatest::report {args} {
    variable netlist
    ota::report [otatest::log {*}$args] $netlist yc_ota xota {ZP ZN gate:RST}
}

proc otatest::failure {args} {
    variable netlist
    if {![catch {ota::report [otatest::log {*}$args] $netlist yc_ota xota {ZP ZN gate:RST}} message]} {
        return "passed"
    }
    lindex [split $message \n] end
}

proc otatest::figure {report name} {
    regexp -line "^$name = (\\S+)\$" $report - value
    return $value
}

# ----------------------------------------------------------------------------
#  Least margin
# ----------------------------------------------------------------------------
# x5 and x8 are the nulling resistors (on ZP and ZN), x6 a dummy and x9 the
# first-stage reset switch (gate RST), so none of them counts.

test ota-margin "least margin over the judged devices" -body {
    set report [otatest::report]
    list [otatest::figure $report margin_min_mv] [regexp {least margin on x3 } $report] [regexp {over 4 devices} $report]
} -result {120.00 1 1}

test ota-margin-order "unequal margins picked in both orders" -body {
    set first [otatest::report {} {} {x3 {0.30 0.25} x4 {0.30 0.27}}]
    set second [otatest::report {} {} {x3 {0.30 0.27} x4 {0.30 0.25}}]
    list [otatest::figure $first margin_min_mv] [regexp {least margin on x4 } $first] \
         [otatest::figure $second margin_min_mv] [regexp {least margin on x3 } $second]
} -result {30.00 1 30.00 1}

test ota-margin-negative "a device out of saturation prints a negative margin" -body {
    otatest::figure [otatest::report {} {} {x1 {0.10 0.1123}}] margin_min_mv
} -result -12.30

test ota-margin-triode "the nulling resistor is left out by its net" -body {
    set report [otatest::report {} {} {x5 {0.0001 0.3}}]
    list [otatest::figure $report margin_min_mv] [regexp {on x5 } $report]
} -result {120.00 0}

test ota-margin-switch "the reset switch is left out by its gate net, and counts without it" -body {
    set without [ota::report [otatest::log] $otatest::netlist yc_ota xota {ZP ZN}]
    list [otatest::figure [otatest::report] margin_min_mv] \
         [otatest::figure $without margin_min_mv] [regexp {least margin on x9 } $without]
} -result {120.00 -50.00 1}

test ota-margin-switch-unknown "a switch gate net that no device has fails" -body {
    catch {ota::report [otatest::log] $otatest::netlist yc_ota xota {ZP ZN gate:ZQ}} message
    set message
} -result {ota: switch gate net ZQ is on no gate of yc_ota}

test ota-margin-triode-unknown "a triode net that no device uses fails" -body {
    catch {ota::report [otatest::log] $otatest::netlist yc_ota xota {ZQ}} message
    set message
} -result {ota: triode net ZQ is on no device of yc_ota}

test ota-margin-missing "a device missing from the log fails" -body {
    otatest::failure {} x3
} -result {ota: the log has no vds of x3}

test ota-margin-extra "a device missing from the netlist fails" -body {
    otatest::failure {} {} {x10 {0.3 0.1}}
} -result {ota: the log names device x10, which the netlist lacks}

test ota-margin-garbled "a garbled operating point fails" -body {
    string match "ota: line * has 0.3#1 for vds of x1" [otatest::failure {} {} {x1 {0.3#1 0.1}}]
} -result 1

# ----------------------------------------------------------------------------
#  Common modes
# ----------------------------------------------------------------------------

foreach {name key inside past} {
    input       vin_cm   {0.4099 0.3901}  {0.4101 0.3899}
    first-stage vo1_cm   {0.4199 0.4001}  {0.4201 0.3999}
    output      vout_cm  {0.6099 0.5901}  {0.6101 0.5899}
} {
    foreach value $inside sense {above below} {
        test ota-cm-$key-inside-$sense "$name common mode just inside 10 mV $sense" -body {
            otatest::failure [list $key $value]
        } -result passed
    }
    foreach value $past sense {above below} {
        test ota-cm-$key-past-$sense "$name common mode just past 10 mV $sense" -body {
            otatest::failure [list $key $value]
        } -result "ota: the $name common mode is more than 10.0 mV from its target"
    }
}

test ota-cm-two "two common modes off are both named" -body {
    otatest::failure {vin_cm 0.6 vout_cm 0.5}
} -result "ota: the input, output common mode is more than 10.0 mV from its target"

test ota-cm-target "the first-stage target is the replica, not a fixed value" -body {
    otatest::failure {vo1_cm 0.45 vrep 0.455}
} -result passed

# ----------------------------------------------------------------------------
#  Broken logs
# ----------------------------------------------------------------------------

foreach name {vin_cm vo1_cm vrep vout_cm idd_ua gain_db ugf_mhz pm_deg} {
    test ota-missing-$name "a log without $name fails" -body {
        otatest::failure {} $name
    } -result "ota: the log has no $name line"
}

test ota-garbled "a garbled figure fails" -body {
    set text [string map {"gain_db = 8.15000000e+01" "gain_db = 8.1#e+01"} [otatest::log]]
    catch {ota::report $text $otatest::netlist yc_ota xota {ZP ZN gate:RST}} message
    set message
} -result {ota: 'gain_db = 8.1#e+01' is not 'gain_db = number'}

test ota-repeated "a figure printed twice fails" -body {
    catch {ota::report "[otatest::log]\npm_deg = 60" $otatest::netlist yc_ota xota {ZP ZN gate:RST}} message
    set message
} -result {ota: the log has pm_deg 2 times}

test ota-no-subckt "a netlist without the cell fails" -body {
    catch {ota::report [otatest::log] $otatest::netlist yc_cmfb xota {}} message
    set message
} -result {ota: the netlist has no subcircuit yc_cmfb}

test ota-command-no-log "the command fails without a log" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set ::env(OTA_LOG) [file join $root tests cases no_such.log]
    set ::env(OTA_NETLIST) [file join $root tests cases ota_cells.spice]
} -body {
    list [catch {exec tclsh [file join $root bench ota_post.tcl] yc_ota xota} message] \
        [string match "*no_such.log*" $message]
} -cleanup {
    unset -nocomplain ::env(OTA_LOG) ::env(OTA_NETLIST)
    array set ::env $saved
} -result {1 1}

test ota-command-no-input "the command fails with neither a log path nor SIGNOFF_DIR" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(OTA_LOG) ::env(OTA_NETLIST)
} -body {
    list [catch {exec tclsh [file join $root bench ota_post.tcl] yc_ota xota} message] $message
} -cleanup {
    array set ::env $saved
} -result {1 {ota: neither OTA_LOG nor SIGNOFF_DIR is set}}

# ----------------------------------------------------------------------------
#  Bench on the extracted op-amp
# ----------------------------------------------------------------------------

proc otatest::sim {corner args} {
    set folder [file join $::root build signoff mdac.sim.ota spec ota $corner]
    catch {exec signoff sim [file join $::root signoff mdac.toml] ota --corner $corner {*}$args 2>@1} output
    list $output $folder
}

# VCMI 0.2 V high moves the input common mode with it, and the post step must
# void the run on its operating point.
test ota-bench-vcmi "the bench fails with VCMI 0.2 V high" -body {
    lassign [otatest::sim tt --at vcmi=0.6] output
    list [string match "*not measured*" $output] \
         [string match "*the input common mode is more than 10.0 mV from its target*" $output]
} -result {1 1}

# Gain from the extracted operating point: the pair into its cascoded NMOS
# load, then the cascoded second stage, with each cascode's output
# conductance gds gds_c / (gm_c + gmb_c).  Within 3 dB of the bench, which
# catches a factor of 2 either way.
proc otatest::role {nets} {
    lassign $nets drain gate source
    set ends [lsort [list $drain $source]]
    switch -- $gate {
        inp    { return [expr {"tail" in $ends && "x1" in $ends ? "pair" : ""}] }
        cmc_in { return [expr {$ends eq {vss xload1_x1} ? "load1" : ""}] }
        vcn    { return [expr {$ends eq {x1 xload1_x1} ? "load1c" : ""}] }
        x1     { return [expr {$ends eq {vss xgain2_x1} ? "gain2" : ""}] }
        vcn2   { return [expr {$ends eq {outp xgain2_x1} ? "gain2c" : ""}] }
        cmfb   { return [expr {$ends eq {vdd xload2_x1} ? "load2" : ""}] }
        vcp    { return [expr {$ends eq {outp xload2_x1} ? "load2c" : ""}] }
    }
    return ""
}

proc otatest::cascode_g {sums lower upper} {
    set lower [dict get $sums $lower]
    set upper [dict get $sums $upper]
    expr {[dict get $lower gds] * [dict get $upper gds] / ([dict get $upper gm] + [dict get $upper gmb])}
}

proc otatest::hand_gain {log netlist} {
    set devices [oppoint::devices $netlist yc_ota ota]
    set points [oppoint::operating_points $log xota ota {gm gds gmb vds vdss}]
    set sums [dict create]
    dict for {device nets} $devices {
        set role [otatest::role $nets]
        if {$role eq ""} { continue }
        foreach name {gm gds gmb} {
            set value [dict get $points $device $name]
            if {[dict exists $sums $role $name]} {
                set value [expr {$value + [dict get $sums $role $name]}]
            }
            dict set sums $role $name $value
        }
    }
    foreach role {pair load1 load1c gain2 gain2c load2 load2c} {
        if {![dict exists $sums $role]} { error "ota: no device of role $role" }
    }
    set first [expr {[dict get $sums pair gm] / ([dict get $sums pair gds] + [otatest::cascode_g $sums load1 load1c])}]
    set second [expr {[dict get $sums gain2 gm] / ([otatest::cascode_g $sums gain2 gain2c] + [otatest::cascode_g $sums load2 load2c])}]
    list [expr {20 * log10($first)}] [expr {20 * log10($second)}]
}

test ota-bench-hand-gain "gain_db at tt against gm and gds of the two stages" -body {
    set log [fixture::content ota_tt run.out]
    set netlist [fixture::netlist ota_tt]
    regexp -line {^gain_db = (\S+)} $log - bench
    lassign [otatest::hand_gain $log $netlist] first second
    set hand [expr {$first + $second}]
    puts [format "ota hand gain at tt: first stage %.2f dB, second stage %.2f dB, sum %.2f dB, bench %.2f dB" \
        $first $second $hand $bench]
    expr {abs($hand - $bench) < 3.0}
} -result 1

# ----------------------------------------------------------------------------
#  Shared operating-point reader
# ----------------------------------------------------------------------------

set otatest::show "device n.xa.x1.nsg13_lv_ n.xb.x1.nsg13_lv_\ngds 1e-6 2e-6\nvth 0.4 0.5"

test oppoint-every-instance "every instance read, devices of the same name kept apart" -body {
    oppoint::operating_points $otatest::show * tag {gds vth}
} -result {xa {x1 {gds 1e-6 vth 0.4}} xb {x1 {gds 2e-6 vth 0.5}}}

test oppoint-one-instance "one instance read, another one fails" -body {
    catch {oppoint::operating_points $otatest::show xa tag {gds}} message
    set message
} -result {tag: line 1 names n.xb.x1.nsg13_lv_, which is not in xa}

test oppoint-repeat "a device printed twice fails in both forms" -body {
    set text "device n.xa.x1.nsg13_lv_ n.xa.x1.nsg13_lv_\ngds 1 2"
    catch {oppoint::operating_points $text * tag {gds}} first
    catch {oppoint::operating_points $text xa tag {gds}} second
    list $first $second
} -result {{tag: line 1 repeats xa.x1} {tag: line 1 repeats device x1}}

test oppoint-bad-name "a device name without its instance fails" -body {
    catch {oppoint::operating_points "device x1\ngds 1" * tag {gds}} message
    set message
} -result {tag: line 1 names x1, not INSTANCE.DEVICE}
