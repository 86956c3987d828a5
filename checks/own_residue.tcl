# ============================================================================
#  own_residue.tcl  Residue bench at tt on the own extraction
# ============================================================================
# Under a layout fault that resizes a device, signoff refuses the merged
# extraction because it no longer matches the schematic, and the residue row
# gives no value.  This runs the same deck and post step on that extraction
# at tt with ngspice alone and judges err_max_mv against the row's limit.

source [file join [file dirname [file normalize [info script]]] .. bench oppoint.tcl]

namespace eval own_residue {
    variable models {
        {cornerMOSlv.lib mos_tt} {cornerMOShv.lib mos_tt} {cornerRES.lib res_typ}
        {cornerCAP.lib cap_typ} {cornerHBT.lib hbt_typ} {cornerDIO.lib dio_tt}
    }
    variable row residue_error
}

# Upper limit of the residue row in the locked limits file
proc own_residue::limit {text} {
    variable row
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set next [string first {[[} $rest]
        if {$next >= 0} { set rest [string range $rest 0 [expr {$next - 1}]] }
        if {![regexp -line "^\\s*name\\s*=\\s*\"$row\"\\s*\$" $rest]} { continue }
        if {![regexp -line "^\\s*max\\s*=\\s*($number)\\s*\$" $rest - limit]} {
            error "own_residue: the $row row has no max"
        }
        return $limit
    }
    error "own_residue: the limits file has no $row row"
}

# Deck of the tt corner: the kit's corner libraries, the netlist and the
# bench without its title line
proc own_residue::deck {pdk_root netlist bench} {
    variable models
    set lines [list "Residue of yc_mdac3 at tt on the own extraction"]
    set library [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    foreach model $models {
        lassign $model file section
        lappend lines ".lib [file join $library $file] $section"
    }
    lappend lines ".include [file join $library sg13g2_bondpad.lib]"
    lappend lines ".temp 27" ".param vdd=1.2" ".include $netlist"
    set body [lrange [split $bench \n] 1 end]
    if {[lsearch -regexp $body {^\s*\.control}] < 0 || [lsearch -regexp $body {^\s*\.end\s*$}] < 0} {
        error "own_residue: the bench has no .control block or no .end"
    }
    join [concat $lines $body] \n
}

# Pass or fail of the post step's report against the limit, with its line
proc own_residue::judge {report limit} {
    set value [oppoint::figure $report err_max_mv own_residue]
    if {$value > $limit} {
        return [list 0 "own_residue: tt: FAIL: err_max_mv = $value mV, over the $limit mV of the residue row"]
    }
    list 1 "own_residue: tt: pass: err_max_mv = $value mV, within $limit mV"
}

proc own_residue::contents {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
#  Command line, from the project's root
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(PDK_ROOT)]} { error "own_residue: PDK_ROOT is not set" }
        set root [pwd]
        set netlist [file join $root build own yc_mdac3.spice]
        set folder [file join $root build own_residue]
        file delete -force $folder
        file mkdir $folder
        set limit [own_residue::limit [own_residue::contents [file join $root signoff mdac.limits.toml]]]
        set deck [own_residue::deck $env(PDK_ROOT) $netlist \
                      [own_residue::contents [file join $root bench residue.sp]]]
        set handle [open [file join $folder run.sp] w]
        puts $handle $deck
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]"
        close $handle

        # ngspice exits 0 on some errors, so its log is searched as well
        cd $folder
        if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
            error "own_residue: ngspice failed: $message"
        }
        set log [own_residue::contents run.log]
        if {[regexp -line {^.*([Ee]rror|[Ff]atal).*$} $log line]} {
            error "own_residue: ngspice reported: [string trim $line]"
        }
        set env(RESIDUE_LOG) [file join $folder run.log]
        set env(RESIDUE_NETLIST) $netlist
        if {[catch {exec tclsh [file join $root bench residue_post.tcl] > post.log 2>@1} message]} {
            error "own_residue: the post step failed: [own_residue::contents post.log]"
        }
        own_residue::judge [own_residue::contents post.log] $limit
    } result]} {
        puts "own_residue: tt: FAIL: $result"
        exit 1
    }
    lassign $result pass line
    puts $line
    exit [expr {!$pass}]
}
