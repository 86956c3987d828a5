# ============================================================================
#  extract.tcl  Flat extraction with parallel devices merged, run in Magic
# ============================================================================
# EXTRACT_CELL names a cell built in build/mag and EXTRACT_OUT the netlist to
# write.  Parallel fingers of equal size become one device with M, so that a
# transient of the whole stage evaluates a quarter of the devices.  Every MOS
# gets pre_layout=0, because its overlap capacitance is now extracted.

crashbackups stop
drc off

proc extract_fail {message} {
    puts "extract: FAIL: $message"
    exit 1
}

foreach name {EXTRACT_CELL EXTRACT_OUT} {
    if {![info exists env($name)] || $env($name) eq ""} { extract_fail "$name is not set" }
}
set cell $env(EXTRACT_CELL)
set out [file normalize $env(EXTRACT_OUT)]
set root [file normalize [file join [file dirname [info script]] ..]]
set mag_dir [file join $root build mag]
if {![file readable [file join $mag_dir $cell.mag]]} { extract_fail "no layout $mag_dir/$cell.mag" }
set work [file join [file dirname $out] .extract_$cell]
file delete -force $work
file mkdir $work

# flat copy
cd $mag_dir
load $cell -silent
select top cell
flatten ${cell}_flat
load ${cell}_flat -silent
cd $work
select top cell

# extraction
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
# 1,029 capacitors below 0.05 fF, 25 fF of 12.1 pF, cost time points and
# move no figure past its tolerance (doc/ci_budget.rst section 3)
ext2spice cthresh 0.05
ext2spice merge conservative
extract no resistance
extract do aliases
extract all
ext2spice -o raw.spice
if {![file readable raw.spice]} { extract_fail "ext2spice wrote nothing" }

# subcircuit name and device flags
set handle [open raw.spice r]
set text [read $handle]
close $handle
set lines {}
set devices 0
foreach line [split $text \n] {
    if {[regexp {^\.subckt (\S+)(.*)$} $line - name rest]} {
        if {$name ne "${cell}_flat"} { extract_fail "unexpected subcircuit $name" }
        set line ".subckt $cell$rest"
    } elseif {[regexp {^X\S+ .* sg13_lv_(n|p)mos } $line]} {
        append line " pre_layout=0"
        incr devices
    } elseif {[regexp {^X} $line]} {
        incr devices
    }
    lappend lines $line
}
if {$devices == 0} { extract_fail "no device in the netlist" }
set handle [open $out w]
puts $handle "* $cell, flat extraction by scripts/extract.tcl, parallel devices merged"
puts $handle [join $lines \n]
close $handle
file delete -force $work
puts "extract: wrote $out with $devices devices"
quit -noprompt
