# ============================================================================
#  ota_design.tcl  Runs the yc_ota design bench at one corner
# ============================================================================

# usage: tclsh bench/ota_design.tcl CORNER ?NETLIST?
# CORNER is tt, ss_hot or ff_cold.  Exits 1 when ngspice fails, a figure is
# missing or a common mode is more than 10 mV from its target.

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]

set corners {
    tt      {mos_tt cap_typ 27}
    ss_hot  {mos_ss cap_wcs 125}
    ff_cold {mos_ff cap_bcs -40}
}

proc fail {message} {
    puts stderr "ota_design: $message"
    exit 1
}

lassign $argv corner netlist
if {![dict exists $corners $corner]} { fail "corner '$corner' is not tt, ss_hot or ff_cold" }
if {$netlist eq ""} { set netlist [file join $root design yc_ota.spice] }
if {![file exists $netlist]} { fail "netlist $netlist not found" }
lassign [dict get $corners $corner] mos cap temperature

# ----------------------------------------------------------------------------
#  Deck and run
# ----------------------------------------------------------------------------

set handle [open [file join $root bench ota_design.sp]]
set template [read $handle]
close $handle
set deck [string map [list @KIT@ $kit @MOS@ $mos @CAP@ $cap @TEMP@ $temperature \
                          @NETLIST@ [file normalize $netlist]] $template]
set work [file join $root build ota_design]
file mkdir $work
set path [file join $work $corner.sp]
set handle [open $path w]
puts -nonewline $handle $deck
close $handle

if {[catch {exec ngspice -b $path 2>@1} log]} { fail "ngspice failed on $path" }
set handle [open [file join $work $corner.log] w]
puts $handle $log
close $handle

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

set figures {}
foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $log] {
    dict set figures $name $value
}
set names {idd_ua vcmi_v vcm1_v vcmo_v vref_v vcmfb_v vbp_v vcn_v vcn2_v vcp_v
           gain_db fu_hz pm_deg xo_hz loop_pm_deg cm1_dc_db cm1_dc_sign cm1_hz cm1_pm_deg}
foreach name $names {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "figure $name missing from the log"
    }
}

# ----------------------------------------------------------------------------
#  Drain-source margins of the open-loop instance
# ----------------------------------------------------------------------------
# The nulling resistors work in triode by design and are left out.  ngspice
# cuts device names to 21 characters, which still holds group and finger.

set margins {}
set lines [split $log \n]
for {set k 0} {$k < [llength $lines]} {incr k} {
    set line [string trim [lindex $lines $k]]
    if {![string match "device *" $line]} { continue }
    set devices [lrange $line 1 end]
    set rows {}
    for {set j [expr {$k + 1}]} {$j < [llength $lines]} {incr j} {
        set row [string trim [lindex $lines $j]]
        if {$row eq "" || [string match "device *" $row] || [string match "*:" [lindex $row 0]]} { break }
        dict set rows [lindex $row 0] [lrange $row 1 end]
    }
    if {![dict exists $rows vdss]} { continue }
    foreach device $devices vds [dict get $rows vds] vdss [dict get $rows vdss] {
        if {![regexp {^n\.xb\.xota\.(x\w+)\.(x\w*)} $device - group finger]} { continue }
        if {[string match xnull* $group]} { continue }
        lappend margins [list [expr {($vds - $vdss) * 1000}] $group.$finger]
    }
}
if {[llength $margins] == 0} { fail "no drain-source margins in the log" }
lassign [lindex [lsort -real -index 0 $margins] 0] least device

foreach name $names { puts [format "%-12s = %s" $name [dict get $figures $name]] }
puts [format "%-12s = %.1f" margin_mv $least]
puts [format "%-12s = %s" margin_dev $device]

foreach {name target} {vcmi_v 0.40 vcmo_v 0.60} {
    if {abs([dict get $figures $name] - $target) > 0.010} {
        fail "$name = [dict get $figures $name], more than 10 mV from $target"
    }
}
