# ============================================================================
#  rings.tcl  Guard-ring continuity check, run in Magic
# ============================================================================
# RINGS_LAYOUT names the .mag file and RINGS_DECLARED the rings that its build
# script declares, as a Tcl list of {kind net count}.

source [file join [file dirname [file normalize [info script]]] rings_core.tcl]

proc rings::finish {cell problems} {
    if {[llength $problems] == 0} {
        puts "rings: $cell: pass"
        quit -noprompt
    }
    foreach problem $problems { puts "rings: $cell: FAIL: $problem" }
    exit 1
}

proc rings::read_mag {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set layout [dict create]
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line - type]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x0 y0 x1 y1]} {
            dict lappend layout $type [list $x0 $y0 $x1 $y1]
        }
    }
    return $layout
}

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

set path [expr {[info exists env(RINGS_LAYOUT)] ? $env(RINGS_LAYOUT) : ""}]
set cell [file rootname [file tail $path]]
if {$path eq "" || ![file readable $path]} {
    rings::finish $cell [list "layout '$path' is missing or unreadable"]
}
set handle [open $path r]
set header [gets $handle]
set tech [gets $handle]
close $handle
if {$header ne "magic" || $tech ne "tech ihp-sg13g2"} {
    rings::finish $cell [list "layout '$path' is not a Magic ihp-sg13g2 cell"]
}
set declared_path [expr {[info exists env(RINGS_DECLARED)] ? $env(RINGS_DECLARED) : ""}]
if {$declared_path eq "" || ![file readable $declared_path]} {
    rings::finish $cell [list "ring declaration '$declared_path' is missing or unreadable"]
}
set handle [open $declared_path r]
set declared [string trim [read $handle]]
close $handle
if {[catch {llength $declared}]} {
    rings::finish $cell [list "ring declaration '$declared_path' is not a Tcl list"]
}

# ----------------------------------------------------------------------------
#  Flatten, analyse, name the rings
# ----------------------------------------------------------------------------

set work [file join [file dirname [file normalize $path]] .rings_[pid]]
file mkdir $work
cd [file dirname [file normalize $path]]
load $cell -silent
select top cell
flatten rings_flat
load rings_flat -silent
save [file join $work rings_flat]
set layout [rings::read_mag [file join $work rings_flat.mag]]
file delete -force $work

set analysis [rings::analyse $layout]
box values 0i 0i 1000i 1000i
set unit_um [expr {[lindex [box values] 2] / 1000.0}]
set nets {}
foreach ring [dict get $analysis rings] {
    lassign $ring kind point has_contact
    set net ?
    if {$point ne ""} {
        lassign $point x0 y0 x1 y1
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        select clear
        select area metal1
        set name [getnode]
        if {$name ne ""} { set net $name }
    }
    lappend nets $net
}
rings::finish $cell [rings::judge $analysis $nets $declared $unit_um]
