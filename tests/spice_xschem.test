# ============================================================================
#  spice_xschem.test  xschem views from the design netlist
# ============================================================================

source [file join $root scripts spice_xschem.tcl]

proc sx_failure {text} {
    if {![catch {sx::parse $text} message]} { return parsed }
    return $message
}

# ----------------------------------------------------------------------------
#  Broken netlists
# ----------------------------------------------------------------------------

test sx-continuation "a continuation with nothing before it fails" -body {
    sx_failure "+ a b"
} -result {spice_xschem: line 1 continues nothing}

test sx-outside "a device outside a subcircuit fails" -body {
    sx_failure "X1 a b c d sg13_lv_nmos w=1u l=1u ng=1 m=1"
} -result {spice_xschem: line 1 places X1 outside a subcircuit}

test sx-nested "a subcircuit opened inside another fails" -body {
    sx_failure ".subckt a x\n.subckt b y\n.ends"
} -result {spice_xschem: line 2 opens .subckt b y inside a}

test sx-twice "a subcircuit defined twice fails" -body {
    sx_failure ".subckt a x\n.ends\n.subckt a x\n.ends"
} -result {spice_xschem: line 3 defines a twice}

test sx-no-ends "a subcircuit without .ends fails" -body {
    sx_failure ".subckt a x"
} -result {spice_xschem: subcircuit a has no .ends}

test sx-stray-ends "an .ends with nothing open fails" -body {
    sx_failure ".ends"
} -result {spice_xschem: line 1 closes no subcircuit}

test sx-other-card "a card that is not a subcircuit device fails" -body {
    sx_failure ".subckt a x\nR1 x 0 1k\n.ends"
} -result {spice_xschem: line 2: 'R1' is not .subckt, .ends or an X card}

test sx-net-after-parameter "a net after the parameters fails" -body {
    sx_failure ".subckt a x\nX1 x x x x sg13_lv_nmos w=1u l=1u y\n.ends"
} -result {spice_xschem: line 2 has y after its parameters}

proc sx_schematic_failure {text} {
    set design [sx::parse $text]
    if {![catch {sx::schematic $design top test} message]} { return drawn }
    return $message
}

test sx-pin-count "a MOS with three nets fails" -body {
    sx_schematic_failure ".subckt top x\nX1 x x x sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends"
} -result {spice_xschem: X1 in top has 3 nets, sg13_lv_nmos needs 4}

test sx-missing-w "a MOS without w fails" -body {
    sx_schematic_failure ".subckt top x\nX1 x x x x sg13_lv_pmos l=1u ng=1 m=1\n.ends"
} -result {spice_xschem: X1 in top has no w}

test sx-unknown-master "an unknown master fails" -body {
    sx_schematic_failure ".subckt top x\nX1 x x nokit_device\n.ends"
} -result {spice_xschem: X1 in top uses nokit_device, which is neither a kit device nor a subcircuit here}

test sx-port-count "a subcircuit instance with a net too few fails" -body {
    sx_schematic_failure ".subckt leaf a b\n.ends\n.subckt top x\nX1 x leaf\n.ends"
} -result {spice_xschem: X1 in top has 1 nets, leaf has 2 ports}

test sx-parameters "parameters passed to a subcircuit fail" -body {
    sx_schematic_failure ".subckt leaf a\n.ends\n.subckt top x\nX1 x leaf w=2\n.ends"
} -result {spice_xschem: X1 in top passes parameters to leaf}

test sx-cli "the command fails on a missing netlist" -body {
    list [catch {exec tclsh [file join $root scripts spice_xschem.tcl] [file join $root tests cases no_such.spice] yc_ota [file join $root build]} message] \
        [string match "*no_such.spice*" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Round trip through xschem
# ----------------------------------------------------------------------------
# The committed views, netlisted by xschem, must give every device card of
# design/yc_ota.spice back, with the same nets, model and sizes.

proc sx_devices {text} {
    set result {}
    set design [sx::parse $text]
    dict for {name body} $design {
        foreach element [dict get $body elements] {
            lassign $element instance master nets params
            set instance [string toupper [string range $instance 1 end]]
            regsub {^M} $instance {} instance
            lappend result [list $name $instance $master $nets [lsort -stride 2 [dict get $params]]]
        }
    }
    lsort $result
}

test sx-views-current "committed views equal a fresh run of the generator" -body {
    set folder [file join $root build spice_xschem]
    file delete -force $folder
    file mkdir $folder
    set names [sx::run [file join $root design yc_ota.spice] yc_ota $folder]
    set stale {}
    foreach name $names {
        foreach suffix {sch sym} {
            set fresh [read [open [file join $folder $name.$suffix]]]
            set path [file join $root xschem $name.$suffix]
            if {![file exists $path] || [read [open $path]] ne $fresh} { lappend stale $name.$suffix }
        }
    }
    set stale
} -result {}

test sx-round-trip "xschem netlist of yc_ota against the design netlist" -body {
    exec bash [file join $root scripts netlist.sh] [file join $root build spice_xschem netlist] yc_ota
    set design [read [open [file join $root design yc_ota.spice]]]
    set netlist [read [open [file join $root build spice_xschem netlist yc_ota.spice]]]
    set cleaned {}
    foreach line [split $netlist \n] {
        if {[regexp {^\*|^\.PININFO|^\s*$} $line]} { continue }
        lappend cleaned $line
    }
    set expected [sx_devices $design]
    set got [sx_devices [join $cleaned \n]]
    set cards [llength [regexp -all -inline -line {^X\S*} $design]]
    list [expr {[llength $expected] == $cards && $cards > 0}] [expr {$expected eq $got}]
} -result {1 1}

# The CMFB places yc_switch_cm by its committed symbol, so the xschem netlist
# carries that cell's devices from its own view, which must equal the
# yc_switch_cm subcircuit of design/yc_switch.spice.

test sx-views-current-cmfb "committed CMFB views equal a fresh run of the generator" -body {
    set folder [file join $root build spice_xschem cmfb]
    file delete -force $folder
    file mkdir $folder
    set names [sx::run [file join $root design yc_cmfb.spice] yc_cmfb $folder [file join $root xschem]]
    set stale {}
    foreach name $names {
        foreach suffix {sch sym} {
            set fresh [read [open [file join $folder $name.$suffix]]]
            set path [file join $root xschem $name.$suffix]
            if {![file exists $path] || [read [open $path]] ne $fresh} { lappend stale $name.$suffix }
        }
    }
    list [lsort $names] $stale
} -result {{cmfb_c1 cmfb_c2 yc_cmfb} {}}

test sx-round-trip-cmfb "xschem netlist of yc_cmfb against the design netlists" -body {
    exec bash [file join $root scripts netlist.sh] [file join $root build spice_xschem netlist] yc_cmfb
    set design [read [open [file join $root design yc_cmfb.spice]]]
    set switches [read [open [file join $root design yc_switch.spice]]]
    set netlist [read [open [file join $root build spice_xschem netlist yc_cmfb.spice]]]
    set cleaned {}
    foreach line [split $netlist \n] {
        if {[regexp {^\*|^\.PININFO|^\s*$} $line]} { continue }
        lappend cleaned $line
    }
    set switch_cm [lsearch -all -inline -index 0 [sx_devices $switches] yc_switch_cm]
    set expected [lsort [concat [sx_devices $design] $switch_cm]]
    set got [sx_devices [join $cleaned \n]]
    list [llength [lsearch -all -index 2 $expected yc_switch_cm]] [llength $switch_cm] [expr {$expected eq $got}]
} -result {8 8 1}

# ----------------------------------------------------------------------------
#  Masters drawn elsewhere
# ----------------------------------------------------------------------------

test sx-external "a master from the symbol folder gets labels on its pins" -body {
    set design [sx::parse ".subckt top a b\nX1 a b sx_leaf\n.ends"]
    set lines [sx::schematic $design top test [file join $root tests cases sx_symbols]]
    list [lsearch -inline -glob $lines "C {sx_leaf.sym}*"] \
         [lsearch -all -inline -glob $lines "C {lab_pin.sym}*"]
} -result {{C {sx_leaf.sym} 0 100 0 0 {name=X1}} {{C {lab_pin.sym} -40 80 0 0 {name=l1 lab=a}} {C {lab_pin.sym} 40 120 0 0 {name=l2 lab=b}}}}

test sx-external-count "a wrong net count against a drawn symbol fails" -body {
    set design [sx::parse ".subckt top a\nX1 a sx_leaf\n.ends"]
    catch {sx::schematic $design top test [file join $root tests cases sx_symbols]} message
    set message
} -result {spice_xschem: X1 in top has 1 nets, sx_leaf has 2 ports}

test sx-external-empty "a drawn symbol without pins fails" -body {
    set design [sx::parse ".subckt top a\nX1 a sx_empty\n.ends"]
    catch {sx::schematic $design top test [file join $root tests cases sx_symbols]} message
    string match "spice_xschem: symbol */sx_empty.sym has no pins" $message
} -result 1

test sx-external-bus "a bus pin of a drawn symbol takes one net per name" -body {
    set design [sx::parse ".subckt top a b c\nX1 a a b c sx_bus\n.ends"]
    set lines [sx::schematic $design top test [file join $root tests cases sx_symbols]]
    lsearch -all -inline -glob $lines "C {lab_pin.sym}*"
} -result {{C {lab_pin.sym} -40 80 0 0 {name=l1 lab=a,a,b}} {C {lab_pin.sym} 40 120 0 0 {name=l2 lab=c}}}

test sx-external-bus-count "a net too many for a bus pin fails" -body {
    set design [sx::parse ".subckt top a\nX1 a a a a a sx_bus\n.ends"]
    catch {sx::schematic $design top test [file join $root tests cases sx_symbols]} message
    set message
} -result {spice_xschem: X1 in top has 5 nets, sx_bus has 4 ports}

test sx-row-pitch "a tall symbol pushes the next row below its lowest pin, in both orders" -body {
    set tall ".subckt tall [join [lmap k {1 2 3 4 5 6 7 8 9 10 11 12} { list p$k }] { }]\n.ends"
    set result {}
    foreach order {{tall short} {short tall}} {
        set cards "$tall\n.subckt short a\n.ends\n.subckt top x\n"
        foreach name $order {
            for {set k 0} {$k < 6} {incr k} {
                set nets [expr {$name eq "tall" ? [lrepeat 12 x] : "x"}]
                append cards "X$name$k [join $nets { }] $name\n"
            }
        }
        append cards ".ends"
        set lines [sx::schematic [sx::parse $cards] top test]
        set ys {}
        foreach line [lsearch -all -inline -glob $lines "C {lab_pin.sym}*"] {
            lappend ys [lindex $line 3]
        }
        # the lowest label of the first row lies above the highest of the second
        lappend result [expr {[tcl::mathfunc::max {*}[lrange $ys 0 [expr {[lindex $order 0] eq "tall" ? 71 : 5}]]] \
                              < [tcl::mathfunc::min {*}[lrange $ys [expr {[lindex $order 0] eq "tall" ? 72 : 6}] end]]}]
    }
    set result
} -result {1 1}

test sx-external-missing "a master with no symbol in the folder fails" -body {
    set design [sx::parse ".subckt top a\nX1 a sx_none\n.ends"]
    catch {sx::schematic $design top test [file join $root tests cases sx_symbols]} message
    set message
} -result {spice_xschem: X1 in top uses sx_none, which is neither a kit device nor a subcircuit here}

# ----------------------------------------------------------------------------
#  MDAC stage
# ----------------------------------------------------------------------------
# The stage places every cell by its committed symbol, the array by bus pins.

test sx-views-current-mdac "committed MDAC views equal a fresh run of the generator" -body {
    set folder [file join $root build spice_xschem mdac]
    file delete -force $folder
    file mkdir $folder
    set names [sx::run [file join $root design yc_mdac3.spice] yc_mdac3 $folder [file join $root xschem]]
    set stale {}
    foreach name $names {
        foreach suffix {sch sym} {
            set fresh [read [open [file join $folder $name.$suffix]]]
            set path [file join $root xschem $name.$suffix]
            if {![file exists $path] || [read [open $path]] ne $fresh} { lappend stale $name.$suffix }
        }
    }
    list $names $stale
} -result {yc_mdac3 {}}

test sx-round-trip-mdac "xschem netlist of yc_mdac3 keeps every instance and its nets" -body {
    exec bash [file join $root scripts netlist.sh] [file join $root build spice_xschem netlist] yc_mdac3
    set design [dict get [sx::parse [read [open [file join $root design yc_mdac3.spice]]]] yc_mdac3 elements]
    set text [read [open [file join $root build spice_xschem netlist yc_mdac3.spice]]]
    set body [string range $text [string first ".subckt yc_mdac3 " $text] end]
    set body [string range $body 0 [expr {[string first ".ends" $body] - 1}]]
    set got [dict get [sx::parse "$body\n.ends"] yc_mdac3 elements]
    set expected [lsort [lmap element $design { lrange $element 0 2 }]]
    set got [lsort [lmap element $got { lrange $element 0 2 }]]
    list [llength $expected] [expr {$expected eq $got}]
} -result {117 1}

