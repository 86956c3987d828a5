# ============================================================================
#  mdac_oppoint.tcl  Operating-point checks of the yc_mdac3 benches
# ============================================================================

source [file join [file dirname [info script]] oppoint.tcl]

namespace eval mdac {
    variable vcmi      0.40
    variable vcm       0.60
    variable tolerance 0.010
    variable instance  xota
    variable left_out  {R1 R2 gate:RST}
    variable ports     {INP SUMN INN SUMP OUTP VOUTP OUTN VOUTN CMFB CMFB CMC_OUT CMC CMC_IN CMC
                        VBP VBP IBIAS IBIAS RST PH1 VDD VDD VSS VSS}
    variable own_ota   [file join [file dirname [file dirname [file normalize [info script]]]] build own yc_ota.spice]
    variable steps     100000
}

# Common modes at the end of each PH2 named in labels, read from the lines
# vin_cm_LABEL and vout_cm_LABEL.  Returns {lines off}, off holding
# {name error_mv} for every common mode more than the tolerance from its
# target.
proc mdac::common_modes {text labels tag} {
    variable vcmi
    variable vcm
    variable tolerance
    set lines {}
    set off {}
    foreach label $labels {
        foreach {kind name target} [list input vin_cm_$label $vcmi output vout_cm_$label $vcm] {
            set value [oppoint::figure $text $name $tag]
            set error_mv [expr {($value - $target) * 1e3}]
            lappend lines [format "%s %s common mode %.4f V, target %.4f V, %+.1f mV" \
                               $label $kind $value $target $error_mv]
            if {abs($value - $target) > $tolerance} {
                lappend off [list "$label $kind" $error_mv]
            }
        }
    }
    list $lines $off
}

# ----------------------------------------------------------------------------
#  Op-amp devices in the flat extraction
# ----------------------------------------------------------------------------

# Transistors of a subcircuit, DEVICE -> {model {w l} m drain gate source bulk}
proc mdac::transistors {text cell tag} {
    set result [dict create]
    foreach card [lindex [oppoint::subcircuit $text $cell $tag] 1] {
        set words [string tolower $card]
        if {![string match x* [lindex $words 0]] || "cap_cmim" in $words} { continue }
        if {[llength $words] < 6} {
            error "$tag: device card is too short: $card"
        }
        set parameters [dict create m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word - key value]} { dict set parameters $key $value }
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} { error "$tag: device card has no $key: $card" }
        }
        dict set result [lindex $words 0] [list [lindex $words 5] \
            [list [dict get $parameters w] [dict get $parameters l]] [dict get $parameters m] {*}[lrange $words 1 4]]
    }
    return $result
}

# The state with the op-amp's nets bound to those of the MDAC, or "" on a
# clash.  The ports are bound before the search.  An unnamed net (NAME#)
# goes to an unnamed net not yet taken, any other net to INSTANCE.NAME.
proc mdac::bind {state nets others} {
    variable instance
    foreach net $nets other $others {
        if {[dict exists $state nets $net]} {
            if {[dict get $state nets $net] ne $other} { return "" }
            continue
        }
        if {[string match *# $net]} {
            if {![string match *# $other] || [dict exists $state taken $other]} { return "" }
            dict set state taken $other $net
        } elseif {$other ne "$instance.$net"} {
            return ""
        }
        dict set state nets $net $other
    }
    return $state
}

# MDAC devices that one op-amp device can be, each with the state it leaves
proc mdac::fits {context device state} {
    dict with context {}
    set card [dict get $ota $device]
    set kind [lrange $card 0 2]
    set result {}
    if {![dict exists $by_kind $kind]} { return $result }
    foreach other [dict get $by_kind $kind] {
        if {[dict exists $state used $other]} { continue }
        lassign [lrange [dict get $mdac $other] 3 6] drain gate source bulk
        foreach order [list [list $drain $gate $source $bulk] [list $source $gate $drain $bulk]] {
            set bound [mdac::bind $state [lrange $card 3 6] $order]
            if {$bound ne ""} {
                dict set bound used $other 1
                dict set bound matched $device $other
                lappend result $bound
            }
        }
    }
    return $result
}

# Depth-first search, the device with the fewest fits first
proc mdac::place {context left state} {
    variable visits
    if {[llength $left] == 0} { return $state }
    if {[incr visits -1] < 0} {
        error "[dict get $context tag]: the op-amp's devices were not placed within $mdac::steps steps"
    }
    set best ""
    foreach device $left {
        set fits [mdac::fits $context $device $state]
        if {$best eq "" || [llength $fits] < [llength [lindex $best 1]]} {
            set best [list $device $fits]
            if {[llength $fits] < 2} { break }
        }
    }
    lassign $best device fits
    set rest [lsearch -all -inline -exact -not $left $device]
    foreach fit $fits {
        set result [mdac::place $context $rest $fit]
        if {$result ne ""} { return $result }
    }
    return ""
}

# MDAC device of every op-amp device but the dummies, whose drain and
# source are one net and which the extraction merges across cells.
# Returns the search state: matched holds OTA_DEVICE -> MDAC_DEVICE and
# nets OTA_NET -> MDAC_NET.
proc mdac::amplifier {mdac ota ports tag} {
    variable steps
    variable visits $steps
    set by_kind [dict create]
    dict for {device card} $mdac {
        dict lappend by_kind [lrange $card 0 2] $device
    }
    set wanted {}
    set missing {}
    dict for {device card} $ota {
        if {[lindex $card 3] eq [lindex $card 5]} { continue }
        lappend wanted $device
        if {![dict exists $by_kind [lrange $card 0 2]]} { lappend missing $device }
    }
    if {[llength $missing] == [llength $wanted]} {
        error "$tag: the netlist has no device of the op-amp"
    }
    if {[llength $missing] > 0} {
        set card [dict get $ota [lindex $missing 0]]
        error [format "%s: the netlist lacks %d of the op-amp's %d devices, the first %s (%s w=%s l=%s m=%s)" \
                   $tag [llength $missing] [llength $wanted] [lindex $missing 0] [lindex $card 0] \
                   {*}[lindex $card 1] [lindex $card 2]]
    }
    set map [string tolower $mdac::ports]
    set nets [dict create]
    foreach port $ports {
        if {![dict exists $map $port]} {
            error "$tag: port [string toupper $port] of yc_ota has no net in the MDAC"
        }
        dict set nets $port [dict get $map $port]
    }
    set context [dict create mdac $mdac ota $ota by_kind $by_kind tag $tag]
    set state [mdac::place $context $wanted [dict create nets $nets taken {} used {} matched {}]]
    if {$state eq ""} {
        error "$tag: the op-amp's [llength $wanted] devices do not fit the nets of the netlist"
    }
    return $state
}

# yc_ota from the bench's netlist where it defines one, as the test cases
# do, else from the extraction that make own writes with the MDAC's
proc mdac::reference {netlist tag} {
    variable own_ota
    if {[regexp -nocase -line {^\s*\.subckt\s+yc_ota\s} $netlist]} { return $netlist }
    if {[catch {open $own_ota r} handle]} {
        error "$tag: cannot read the op-amp's extraction: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Judged devices of the op-amp, as the ota bench picks them from yc_ota,
# OTA_DEVICE -> MDAC_DEVICE
proc mdac::judged {netlist tag} {
    variable left_out
    set reference [mdac::reference $netlist $tag]
    set ports [lindex [oppoint::subcircuit $reference yc_ota $tag] 0]
    set state [mdac::amplifier [mdac::transistors $netlist yc_mdac3 $tag] \
                   [mdac::transistors $reference yc_ota $tag] $ports $tag]
    set devices [oppoint::devices $reference yc_ota $tag]
    lassign [oppoint::left_out $devices yc_ota $left_out $tag] triode gates
    set result [dict create]
    foreach device [dict keys [oppoint::judged $devices $triode $gates]] {
        dict set result $device [dict get $state matched $device]
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Margins
# ----------------------------------------------------------------------------

# margin_DEVICE lines, in mV, from the table of a "show n : vds vdss" and the
# extracted netlist, DEVICE named as in the MDAC
proc mdac::margin_lines {log netlist tag} {
    set judged [mdac::judged $netlist $tag]
    set points [oppoint::operating_points $log xdut $tag]
    set lines {}
    foreach device [dict values $judged] {
        foreach name {vds vdss} {
            if {![dict exists $points $device $name]} {
                error "$tag: the log has no $name of $device"
            }
        }
        set margin [expr {([dict get $points $device vds] - [dict get $points $device vdss]) * 1e3}]
        lappend lines [format "margin_%s = %.3f" $device $margin]
    }
    linsert $lines 0 "margin_devices = [llength $lines]"
}

# Least Vds - Vdsat over the devices that the log holds as margin_NAME,
# in mV.  margin_devices gives their count, so a lost line fails.
proc mdac::least_margin {text tag} {
    set count [oppoint::figure $text margin_devices $tag]
    if {![string is integer -strict $count] || $count < 1} {
        error "$tag: margin_devices = $count is not a positive count"
    }
    set names {}
    foreach {- name} [regexp -all -inline -line {^\s*margin_(\w+)\s*=} $text] {
        if {$name ne "devices" && $name ni $names} { lappend names $name }
    }
    if {[llength $names] != $count} {
        error "$tag: the log has [llength $names] device margins, not margin_devices = $count"
    }
    set least {}
    foreach name $names {
        set value [oppoint::figure $text margin_$name $tag]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $name]
        }
    }
    return $least
}

# Operating-point lines of a bench, and the reason it fails or ""
proc mdac::report {text labels tag} {
    variable tolerance
    lassign [mdac::common_modes $text $labels $tag] lines off
    lassign [mdac::least_margin $text $tag] margin device
    lappend lines [format "least margin of the op-amp devices on %s" $device]
    lappend lines [format "margin_min_mv = %.2f" $margin]
    set limit [format %.1f [expr {$tolerance * 1e3}]]
    set reason ""
    if {[llength $off] == 1} {
        set reason "$tag: the [lindex $off 0 0] common mode is more than $limit mV from its target"
    } elseif {[llength $off] > 1} {
        set worst [lindex [lsort -real -decreasing -index 1 [lmap item $off {
            list [lindex $item 0] [expr {abs([lindex $item 1])}] [lindex $item 1]}]] 0]
        set reason [format "%s: %d common modes are more than %s mV from their targets, the worst the %s at %+.1f mV" \
                        $tag [llength $off] $limit [lindex $worst 0] [lindex $worst 2]]
    }
    list $lines $reason
}

# ----------------------------------------------------------------------------
#  Post-step inputs
# ----------------------------------------------------------------------------
# Texts of the files named in pairs {VARIABLE file ...}: the file in
# $VARIABLE where that is set, else the file of that name in $SIGNOFF_DIR.
proc mdac::inputs {tag pairs} {
    global env
    set texts [dict create]
    foreach {name file} $pairs {
        if {[info exists env($name)]} {
            set path $env($name)
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set path [file join $env(SIGNOFF_DIR) $file]
        } else {
            error "$tag: neither $name nor SIGNOFF_DIR is set"
        }
        set handle [open $path r]
        dict set texts $name [read $handle]
        close $handle
    }
    return $texts
}

# The deck's log with the op-amp margins of its show table appended
proc mdac::with_margins {log netlist tag} {
    return "$log\n[join [mdac::margin_lines $log $netlist $tag] \n]"
}

# Command line of a post step: its report on the log with the margins
# appended, then on the texts of the extra {VARIABLE file} pairs
proc mdac::main {tag report {extra {}}} {
    set prefix [string toupper $tag]
    if {[catch {
        set pairs [concat [list ${prefix}_LOG run.log ${prefix}_NETLIST cells.spice] $extra]
        set texts [mdac::inputs $tag $pairs]
        set log [mdac::with_margins [dict get $texts ${prefix}_LOG] [dict get $texts ${prefix}_NETLIST] $tag]
        set more [lmap {name file} $extra {dict get $texts $name}]
        puts [$report $log {*}$more]
    } message]} {
        puts stderr $message
        exit 1
    }
}
