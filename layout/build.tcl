# ============================================================================
#  build.tcl  Common set-up for the Magic cell builds
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach generator {yc_caparray yc_diffpair yc_mirror yc_guardring yc_stack yc_assemble yc_ota yc_switch} {
    source [file join $root lib $generator.tcl]
}

# fixed seed, so generated cells keep their names from build to build
random seed 20261220

# rings: the guard rings that the cell must have, as {kind net count} items
proc yc_build {cell generator rings args} {
    global root
    set mag_dir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $mag_dir $gds_dir
    file delete -force [file join $mag_dir $cell.mag] [file join $mag_dir $cell.rings] [file join $gds_dir $cell.gds]
    cd $mag_dir
    load $cell -silent
    select top cell
    if {[catch {$generator {*}$args} message]} {
        puts stderr "yc_build: $message"
        exit 1
    }
    save $cell
    set handle [open [file join $mag_dir $cell.rings] w]
    puts $handle $rings
    close $handle
    gds write [file join $gds_dir $cell.gds]
    puts "yc_build: wrote $cell"
}
