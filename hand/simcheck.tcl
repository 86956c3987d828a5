# ============================================================================
#  simcheck.tcl  ngspice runs of the ideal stage against the equations
# ============================================================================

package require yucap_hand

namespace eval hand::sim {
    variable deck  [file join [file dirname [file normalize [info script]]] check.sp]
    variable cunit 100e-15
    variable cf    200e-15
    variable cp    180e-15
    variable clock 1.0      ;# PH2 high level in check.sp
    variable runs  0
}

# One transient of the ideal stage.  Returns v(out) at the end of PH2.
proc hand::sim::run {folder params} {
    variable deck
    variable runs
    file mkdir $folder
    set path [file join $folder run[incr runs].sp]
    set lines [list "* hand check run $runs" ".options reltol=1e-7 abstol=1e-18 vntol=1e-10"]
    dict for {name value} $params { lappend lines ".param $name=$value" }
    lappend lines ".include $deck" ".control" "tran 1n 2u" \
        "meas tran vres find v(out) at=1.95u" "set numdgt = 12" "print vres" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "hand::sim::run: ngspice failed on $path: [string range $output end-400 end]"
    }
    if {![regexp -line {^vres\s*=\s*(\S+)\s*$} $output - value] || ![string is double -strict $value]} {
        error "hand::sim::run: no vres in the output of $path"
    }
    return $value
}

# feedthrough is the PH2-to-summing-node capacitance cft of the deck
proc hand::sim::base {a0 errors {feedthrough 0}} {
    variable cunit
    variable cf
    variable cp
    set params [dict create a0 $a0 cunit $cunit cf $cf cp $cp pf 0 cft $feedthrough]
    set index 0
    foreach e $errors { dict set params e[incr index] $e }
    return $params
}

# Bottom-plate voltages of code N: units 1..N at +vref, the rest at -vref
proc hand::sim::plates {code vref} {
    set result {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend result [expr {$k <= $code ? $vref : -$vref}]
    }
    return $result
}

proc hand::sim::set_plates {params phase voltages} {
    set index 0
    foreach value $voltages { dict set params p${phase}_[incr index] $value }
    return $params
}

# Measured closed-loop gain of equation (2) in either form, e_i = 0
proc hand::sim::gain {folder form a0 vin} {
    set params [hand::sim::base $a0 [lrepeat 8 0]]
    set params [hand::sim::set_plates $params 1 [lrepeat 8 $vin]]
    set params [hand::sim::set_plates $params 2 [lrepeat 8 0]]
    if {$form eq "flip"} { dict set params pf $vin }
    expr {[hand::sim::run $folder $params] / $vin}
}

# Residue of code N for input vin, bottom plates to +/-vref in PH2
proc hand::sim::residue {folder code vin vref errors a0 {feedthrough 0}} {
    set params [hand::sim::base $a0 $errors $feedthrough]
    set params [hand::sim::set_plates $params 1 [lrepeat 8 $vin]]
    set params [hand::sim::set_plates $params 2 [hand::sim::plates $code $vref]]
    hand::sim::run $folder $params
}

# Calibration run: code `from` in PH1, code `to` in PH2
proc hand::sim::transition {folder from to vref errors a0 {feedthrough 0}} {
    set params [hand::sim::base $a0 $errors $feedthrough]
    set params [hand::sim::set_plates $params 1 [hand::sim::plates $from $vref]]
    set params [hand::sim::set_plates $params 2 [hand::sim::plates $to $vref]]
    hand::sim::run $folder $params
}
