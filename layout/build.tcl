# ============================================================================
#  build.tcl  Common set-up for the Magic cell builds
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib yc_caparray.tcl]

# fixed seed, so generated cells keep their names from build to build
random seed 20261220

proc yc_build {cell args} {
    global root
    set mag_dir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $mag_dir $gds_dir
    file delete -force [file join $mag_dir $cell.mag] [file join $gds_dir $cell.gds]
    cd $mag_dir
    load $cell -silent
    select top cell
    if {[catch {$cell {*}$args} message]} {
        puts stderr "yc_build: $message"
        exit 1
    }
    save $cell
    gds write [file join $gds_dir $cell.gds]
    puts "yc_build: wrote $cell"
}
