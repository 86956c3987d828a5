# ============================================================================
#  rings_ota_slot.tcl  Built op-amp with one p-tap ring slotted
# ============================================================================
# RINGS_SOURCE names the built yc_ota.mag and RINGS_CASES the output folder.
# The slot is one database unit tall and crosses the whole left side of the
# ring drawn first, up to the widest ring the stack allows (2.0 um).

set source [file normalize $env(RINGS_SOURCE)]
set folder [file normalize $env(RINGS_CASES)]
file mkdir $folder

# left side of the first ring
set handle [open $source r]
set text [read $handle]
close $handle
set taps {}
set type ""
foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>$} $line - type]} { continue }
    if {$type eq "psubdiff" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x0 y0 x1 y1]} {
        lappend taps [list $x0 $y0 $x1 $y1]
    }
}
if {[llength $taps] == 0} { error "no psubdiff in $source" }
set left [lindex $taps 0 0]
set side {}
foreach tap $taps {
    lassign $tap x0 y0 x1 y1
    if {$x0 == $left && ($side eq "" || $y1 - $y0 > [lindex $side 3] - [lindex $side 1])} { set side $tap }
}
lassign $side x0 y0 x1 y1
set middle [expr {($y0 + $y1) / 2}]

# slot through diffusion, contacts and Metal1
cd $folder
load [file rootname $source] -silent
box values [expr {$x0 - 100}]i ${middle}i [expr {$x0 + 500}]i [expr {$middle + 1}]i
foreach layer {psd psc m1 via1} { erase $layer }
save ota_slot
file copy -force [file rootname $source].rings ota_slot.rings
quit -noprompt
