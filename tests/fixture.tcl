# ============================================================================
#  fixture.tcl  Committed bench outputs and their input hashes
# ============================================================================

namespace eval fixture {
    variable config [file join $::root signoff mdac.toml]
    variable cases [file join $::root tests cases]
    variable generator "bash tests/cases/fixtures.sh"
}

# Cells that signoff extract has written in this interpreter
if {![info exists fixture::extracted]} {
    set fixture::extracted {}
}

proc fixture::text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc fixture::content {name file {cases ""}} {
    variable generator
    if {$cases eq ""} { set cases $fixture::cases }
    set path [file join $cases $name $file]
    if {![file exists $path]} {
        error "fixture: $name has no $file; make it with $generator"
    }
    fixture::text $path
}

# ----------------------------------------------------------------------------
#  Command and input hashes of a fixture
# ----------------------------------------------------------------------------

# Bench, corner and generator command from the first line of the made file
proc fixture::made {name {cases ""}} {
    variable generator
    set lines [split [fixture::content $name made $cases] \n]
    if {![regexp {^signoff sim signoff/mdac\.toml (\S+) --corner (\S+)( --samples [0-9]+)?$} \
            [lindex $lines 0] - bench corner]} {
        error "fixture: $name/made does not start with its signoff sim command; make it with $generator"
    }
    if {![regexp {^commit [0-9a-f]{7,40}\M} [lindex $lines 1]]} {
        error "fixture: $name/made names no commit; make it with $generator"
    }
    dict create bench $bench corner $corner remake "$generator $bench $corner"
}

# Script of a bench's post step in the configuration, or none
proc fixture::post_step {bench} {
    variable config
    set block 0
    set found 0
    foreach line [split [fixture::text $config] \n] {
        if {[string match {\[\[*} $line]} {
            set block [expr {[string trim $line] eq "\[\[bench\]\]"}]
            set found 0
        }
        if {$block && [regexp "^name\\s*=\\s*\"$bench\"\\s*\$" $line]} {
            set found 1
        }
        if {$found && [regexp {^post\s*=\s*"tclsh\s+([^\s"]+)} $line - script]} {
            return $script
        }
    }
    return ""
}

# {path sha1 ...} of inputs.sha1: the bench deck, its post step if it has
# one, and one or more extracted cells
proc fixture::inputs {name {cases ""}} {
    set made [fixture::made $name $cases]
    set remake [dict get $made remake]
    set text [fixture::content $name inputs.sha1 $cases]
    set inputs {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {![regexp {^([0-9a-f]{40})  (\S+)$} $line - hash path]} {
            error "fixture: $name/inputs.sha1 line $number is not 'sha1  path'; remake it with $remake"
        }
        dict set inputs $path $hash
    }
    set deck bench/[dict get $made bench].sp
    if {[lindex [dict keys $inputs] 0] ne $deck} {
        error "fixture: $name/inputs.sha1 does not start with $deck; remake it with $remake"
    }
    set others [lrange [dict keys $inputs] 1 end]
    set post [fixture::post_step [dict get $made bench]]
    if {$post ne ""} {
        if {[lindex $others 0] ne $post} {
            error "fixture: $name/inputs.sha1 does not name the post step $post second; remake it with $remake"
        }
        set others [lrange $others 1 end]
    }
    set cells 0
    foreach path $others {
        if {![regexp {^build/extracted/yc_[a-z0-9_]+\.spice$} $path]} {
            error "fixture: $name/inputs.sha1 names $path, not an extracted cell; remake it with $remake"
        }
        incr cells
    }
    if {$cells == 0} {
        error "fixture: $name/inputs.sha1 names no extracted cell; remake it with $remake"
    }
    return $inputs
}

proc fixture::cells {name {cases ""}} {
    set cells {}
    foreach path [dict keys [fixture::inputs $name $cases]] {
        if {[regexp {^build/extracted/(yc_[a-z0-9_]+)\.spice$} $path - cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# ----------------------------------------------------------------------------
#  Extraction and staleness
# ----------------------------------------------------------------------------

proc fixture::extract {cells} {
    variable config
    variable extracted
    set missing {}
    foreach cell $cells {
        if {$cell ni $extracted} { lappend missing $cell }
    }
    if {[llength $missing] == 0} { return }
    if {[catch {exec signoff extract $config {*}$missing 2>@1} output]} {
        error "fixture: signoff extract failed on [join $missing]: [string range $output end-400 end]"
    }
    lappend extracted {*}$missing
}

proc fixture::sha1 {path} {
    set full [file join $::root $path]
    if {![file exists $full]} {
        error "fixture: $path is missing"
    }
    lindex [exec sha1sum $full] 0
}

# The extraction was byte-identical over two builds of every GDS, so the
# whole netlist is hashed.
proc fixture::check {name {cases ""}} {
    set inputs [fixture::inputs $name $cases]
    set remake [dict get [fixture::made $name $cases] remake]
    fixture::extract [fixture::cells $name $cases]
    set changed {}
    dict for {path hash} $inputs {
        if {[fixture::sha1 $path] ne $hash} {
            lappend changed $path
        }
    }
    if {[llength $changed] > 0} {
        error "fixture: $name is stale, [join $changed {, }] changed; remake it with $remake"
    }
    return current
}

# ----------------------------------------------------------------------------
#  Files of the run folder
# ----------------------------------------------------------------------------

# cells.spice as signoff wrote it: a title line, then the extractions with a
# blank line between them
proc fixture::netlist {name} {
    set bench [dict get [fixture::made $name] bench]
    set cells [fixture::cells $name]
    fixture::extract $cells
    set parts [lmap cell $cells {
        fixture::text [file join $::root build extracted $cell.spice]
    }]
    return "* The cells of bench $bench\n[join $parts \n]"
}

# run.sp with the kit that wrote it replaced by the kit of this tree
proc fixture::deck {name {cases ""}} {
    set deck [fixture::content $name run.sp $cases]
    if {![regexp -line {^\.lib\s+(\S+)/libs\.tech/ngspice/models/cornerMOSlv\.lib\s} $deck - kit]} {
        error "fixture: $name/run.sp loads no cornerMOSlv.lib"
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    string map [list $kit [file join $pdk ihp-sg13g2]] $deck
}
