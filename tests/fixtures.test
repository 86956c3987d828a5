# ============================================================================
#  fixtures.test  Committed bench outputs against their inputs
# ============================================================================

source [file join $root tests fixture.tcl]

namespace eval fixturetest {
    variable names {mirror_n_tt mirror_n_ss_hot mirror_p_tt mirror_p_ss_hot pair_offset_tt
                    ota_tt switch_tt spread_tt loop_tt}
    variable scratch [file join $root build fixture_test]
}

# Copy of one fixture in a scratch folder, which is returned
proc fixturetest::copy {name} {
    variable scratch
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $fixture::cases $name] $scratch
    return $scratch
}

proc fixturetest::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Check of a loop_tt copy whose FILE went through COMMAND, or its message
proc fixturetest::check {file command} {
    set cases [fixturetest::copy loop_tt]
    set path [file join $cases loop_tt $file]
    fixturetest::write $path [apply [list text $command] [fixture::text $path]]
    catch {fixture::check loop_tt $cases} message
    return $message
}

# ----------------------------------------------------------------------------
#  Fixtures of the tree
# ----------------------------------------------------------------------------

test fixture-list "the fixtures in tests/cases are those that the tests read" -body {
    lsort [lmap path [glob -nocomplain -directory $fixture::cases */made] {
        file tail [file dirname $path]
    }]
} -result [lsort $fixturetest::names]

foreach name $fixturetest::names {
    test fixture-current-$name "$name was made from the current deck and cells" -body {
        fixture::check $name
    } -result current
}

# ----------------------------------------------------------------------------
#  Stale and broken fixtures
# ----------------------------------------------------------------------------

test fixture-stale-deck "a deck hash that differs fails and names the generator" -body {
    fixturetest::check inputs.sha1 {
        regsub {^[0-9a-f]{40}} $text [string repeat 0 40]
    }
} -result {fixture: loop_tt is stale, bench/loop.sp changed; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-stale-cell "a cell hash that differs fails" -body {
    fixturetest::check inputs.sha1 {
        regsub -line {^[0-9a-f]{40}(  build/extracted/yc_cmfb\.spice)$} $text "[string repeat f 40]\\1"
    }
} -result {fixture: loop_tt is stale, build/extracted/yc_cmfb.spice changed; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-no-hashes "a fixture without inputs.sha1 fails" -body {
    set cases [fixturetest::copy loop_tt]
    file delete [file join $cases loop_tt inputs.sha1]
    catch {fixture::check loop_tt $cases} message
    set message
} -result {fixture: loop_tt has no inputs.sha1; make it with bash tests/cases/fixtures.sh}

test fixture-garbled-hash "a garbled hash line fails" -body {
    fixturetest::check inputs.sha1 {
        string map {"  build/extracted/yc_ota.spice" " build/extracted/yc_ota.spice"} $text
    }
} -result {fixture: loop_tt/inputs.sha1 line 3 is not 'sha1  path'; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-empty-hashes "an empty inputs.sha1 fails" -body {
    fixturetest::check inputs.sha1 { return "" }
} -result {fixture: loop_tt/inputs.sha1 does not start with bench/loop.sp; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-no-deck "hashes without the bench deck fail" -body {
    fixturetest::check inputs.sha1 {
        regsub -line {^.*bench/loop\.sp\n} $text {}
    }
} -result {fixture: loop_tt/inputs.sha1 does not start with bench/loop.sp; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-no-post "hashes without the post step fail" -body {
    fixturetest::check inputs.sha1 {
        regsub -line {^.*bench/loop_post\.tcl\n} $text {}
    }
} -result {fixture: loop_tt/inputs.sha1 does not name the post step bench/loop_post.tcl second; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-stale-post "a post step hash that differs fails" -body {
    fixturetest::check inputs.sha1 {
        regsub -line {^[0-9a-f]{40}(  bench/loop_post\.tcl)$} $text "[string repeat 1 40]\\1"
    }
} -result {fixture: loop_tt is stale, bench/loop_post.tcl changed; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-no-cells "hashes of the deck and post step alone fail" -body {
    fixturetest::check inputs.sha1 {
        join [lrange [split $text \n] 0 1] \n
    }
} -result {fixture: loop_tt/inputs.sha1 names no extracted cell; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-stray-input "a hashed file that is no extracted cell fails" -body {
    fixturetest::check inputs.sha1 {
        string map {build/extracted/yc_cmfb.spice build/own/yc_cmfb.spice} $text
    }
} -result {fixture: loop_tt/inputs.sha1 names build/own/yc_cmfb.spice, not an extracted cell; remake it with bash tests/cases/fixtures.sh loop tt}

test fixture-garbled-made "a made file without its command fails" -body {
    fixturetest::check made {
        string map {"signoff sim" "signoff run"} $text
    }
} -result {fixture: loop_tt/made does not start with its signoff sim command; make it with bash tests/cases/fixtures.sh}

test fixture-no-commit "a made file without its commit fails" -body {
    fixturetest::check made {
        lindex [split $text \n] 0
    }
} -result {fixture: loop_tt/made names no commit; make it with bash tests/cases/fixtures.sh}

# ----------------------------------------------------------------------------
#  Run folder from a fixture
# ----------------------------------------------------------------------------

test fixture-deck-kit "run.sp reads the kit of this tree" -setup {
    set saved [array get ::env]
    set ::env(PDK_ROOT) /elsewhere
} -body {
    set deck [fixture::deck loop_tt]
    list [regexp -line {^\.lib /elsewhere/ihp-sg13g2/libs\.tech/ngspice/models/cornerMOSlv\.lib mos_tt$} $deck] \
        [regexp {/opt/pdk} $deck]
} -cleanup {
    array unset ::env PDK_ROOT
    array set ::env $saved
} -result {1 0}

test fixture-deck-no-kit "a run.sp without cornerMOSlv.lib fails" -body {
    set cases [fixturetest::copy loop_tt]
    set path [file join $cases loop_tt run.sp]
    fixturetest::write $path [regsub -all -line {^\.lib .*$} [fixture::text $path] {}]
    catch {fixture::deck loop_tt $cases} message
    set message
} -result {fixture: loop_tt/run.sp loads no cornerMOSlv.lib}

test fixture-netlist "cells of a fixture in the order and form of the run folder" -body {
    set netlist [fixture::netlist loop_tt]
    list [lindex [split $netlist \n] 0] \
        [regexp -all -line -inline {^\* yc_\S+, extracted by Magic$} $netlist]
} -result {{* The cells of bench loop} {{* yc_ota, extracted by Magic} {* yc_caparray, extracted by Magic} {* yc_switch_tg, extracted by Magic} {* yc_switch_p, extracted by Magic} {* yc_switch_n, extracted by Magic} {* yc_switch_ntop, extracted by Magic} {* yc_cmfb, extracted by Magic}}}
