# ============================================================================
#  yc_assemble.tcl  Flat block assembly with channel routing
# ============================================================================

source [file join [file dirname [info script]] yc_diffpair.tcl]
source [file join [file dirname [info script]] yc_stack.tcl]
source [file join [file dirname [info script]] yc_guardring.tcl]
source [file join [file dirname [info script]] yc_capunit.tcl]
source [file join [file dirname [info script]] yc_fetrows.tcl]

# ----------------------------------------------------------------------------
#  Rules and spacing, nm
# ----------------------------------------------------------------------------
# Jogs run on Metal4 and channel lines on Metal5, because the transistor
# blocks keep their own straps on Metal3 and a Metal3 jog would cross them.
# The first plate-exit jog sits 0.71 um above a capacitor's edge, so it keeps
# the 0.6 um that M4.f asks beside the wide Metal4 floor.

namespace eval yc::assemble {
    variable line          210
    variable endcap         50
    variable space         210
    variable pitch         500
    variable channel_gap  1000
    variable landing       400
    variable edge_first    710
    variable abut_overlap  500
    variable min_line     1000
    variable pin_drop     1000
    variable pin_space    1000
    variable families {yc_diffpair fet yc_mirror fet yc_stack fet yc_guardring fet yc_capunit capunit
                       yc_fetrows fet}
}

# ----------------------------------------------------------------------------
#  Net maps
# ----------------------------------------------------------------------------

# Port labels of a block's shape list as a dict: port -> {layer rect}
proc yc::assemble::ports_of {block shapes} {
    set ports [dict create]
    foreach entry $shapes {
        if {[lindex $entry 0] ne "label"} { continue }
        lassign $entry - name layer rect
        if {[dict exists $ports $name]} {
            yc::fail yc_assemble "block $block labels port $name twice"
        }
        dict set ports $name [list $layer $rect]
    }
    if {[dict size $ports] == 0} {
        yc::fail yc_assemble "block $block has no ports"
    }
    return $ports
}

# Checks a port -> net map against the block's ports; returns it as a dict
proc yc::assemble::check_map {block ports map} {
    if {[llength $map] == 0} {
        yc::fail yc_assemble "block $block has an empty port map (ports: [join [dict keys $ports] {, }])"
    }
    if {[llength $map] % 2 != 0} {
        yc::fail yc_assemble "block $block: port map must be port net pairs, got '$map'"
    }
    set result [dict create]
    foreach {port net} $map {
        if {![dict exists $ports $port]} {
            yc::fail yc_assemble "block $block has no port $port (ports: [join [dict keys $ports] {, }])"
        }
        if {[dict exists $result $port]} {
            yc::fail yc_assemble "block $block maps port $port twice"
        }
        yc::check_net yc_assemble "$block $port" $net
        dict set result $port $net
    }
    foreach port [dict keys $ports] {
        if {![dict exists $result $port]} {
            yc::fail yc_assemble "block $block leaves port $port unmapped"
        }
    }
    return $result
}

# Checks the top-level port list against the nets of every map
proc yc::assemble::check_ports {ports nets} {
    if {[llength $ports] == 0} {
        yc::fail yc_assemble "parameter ports is empty (a list of top-level nets is needed)"
    }
    set seen {}
    foreach port $ports {
        if {$port in $seen} {
            yc::fail yc_assemble "parameter ports names $port twice"
        }
        if {$port ni $nets} {
            yc::fail yc_assemble "parameter ports names $port, which no block map uses"
        }
        lappend seen $port
    }
}

proc yc::assemble::check_placement {block placement column} {
    if {$placement eq "auto"} {
        return [list $column auto]
    }
    if {[lindex $placement 0] ne "column" || [llength $placement] ni {2 3}} {
        yc::fail yc_assemble "block $block: placement '$placement' is not auto, {column K} or {column K Y}"
    }
    set column [yc::check_integer yc_assemble "$block column" [lindex $placement 1] 0 15]
    if {[llength $placement] == 2} {
        return [list $column auto]
    }
    list $column [yc::check_length yc_assemble "$block y" [lindex $placement 2] 0.0 2000.0]
}

# ----------------------------------------------------------------------------
#  Port access
# ----------------------------------------------------------------------------
# An access is a dict: port, net, layer and rect of the label, the jog's
# y and right end x, and the local shapes that bring the port up to Metal4.
# Flag abut is set where the jog lands on the block's own Metal4, and flag
# stub_touch where the local metal continues the block's own exit route.

proc yc::assemble::access {family block ports map} {
    variable line
    variable endcap
    variable landing
    variable pitch
    variable edge_first
    variable abut_overlap
    set half [expr {$line / 2}]
    set accesses {}
    set exits {}
    dict for {port label} $ports {
        lassign $label layer rect
        lassign $rect x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2}]
        set cy [expr {($y0 + $y1) / 2}]
        set item [dict create port $port net [dict get $map $port] layer $layer rect $rect abut 0 stub_touch 0]
        if {$family eq "fet" && $layer eq "m3"} {
            # strap: Via3 on the label
            dict set item y $cy
            dict set item x [expr {$cx + $half + $endcap}]
            dict set item shapes [list [list via3 [yc::centred $cx $cy $line $line]]]
        } elseif {$family eq "fet" && $layer eq "m1"} {
            # ring: stack on the corner square
            set pad [yc::centred $cx $cy $landing $landing]
            dict set item y $cy
            dict set item x [expr {$cx + $half + $endcap}]
            dict set item shapes [list [list m2 $pad] [list m3 $pad] \
                [list via1 [yc::centred $cx $cy $line $line]] \
                [list via2 [yc::centred $cx $cy $line $line]] \
                [list via3 [yc::centred $cx $cy $line $line]]]
        } elseif {$family eq "capunit" && $layer eq "m3"} {
            lappend exits $item
            continue
        } elseif {$family eq "capunit" && $layer eq "m7"} {
            # shield: the jog runs onto the Metal4 floor at its left edge
            dict set item y $cy
            dict set item x [expr {$x0 + $abut_overlap}]
            dict set item shapes {}
            dict set item abut 1
        } else {
            yc::fail yc_assemble "block $block: no access rule for port $port on $layer"
        }
        lappend accesses $item
    }

    # plate exits rise past the top edge, the rightmost highest, so that every
    # jog passes above the stubs to its left
    set index 0
    foreach item [yc::assemble::by_x $exits] {
        lassign [dict get $item rect] x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2}]
        set y [expr {$y1 + $edge_first + $index * $pitch}]
        dict set item y $y
        dict set item x [expr {$cx + $half + $endcap}]
        dict set item shapes [list [list m3 [list $x0 $y1 $x1 [expr {$y + $half + $endcap}]]] \
                                   [list via3 [yc::centred $cx $y $line $line]]]
        dict set item stub_touch 1
        lappend accesses $item
        incr index
    }
    return $accesses
}

proc yc::assemble::by_x {items} {
    lsort -command {apply {{a b} {
        expr {[lindex [dict get $a rect] 0] - [lindex [dict get $b rect] 0]}
    }}} $items
}

# ----------------------------------------------------------------------------
#  Shape helpers
# ----------------------------------------------------------------------------

proc yc::assemble::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# Route shapes are {net layer rect touch}: touch names the block whose own
# metal the shape may meet, or is empty.  Two route shapes of different
# nets, or a route shape and a block's metal, closer than the space fail.
proc yc::assemble::check_routes {routes blocks} {
    variable space
    set layers {}
    foreach route $routes {
        if {[lindex $route 1] ni $layers} { lappend layers [lindex $route 1] }
    }
    set metal [dict create]
    dict for {block shapes} $blocks {
        foreach entry $shapes {
            if {[lindex $entry 0] in $layers} { dict lappend metal $block $entry }
        }
    }
    set count [llength $routes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $routes $i] net layer rect touch
        set grown [yc::grow $rect $space]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $routes $j] other other_layer other_rect
            if {$other ne $net && $other_layer eq $layer && [yc::overlaps $grown $other_rect]} {
                yc::fail yc_assemble "route of $net on $layer at [yc::assemble::where $rect] comes within [yc::assemble::um_text $space] of $other"
            }
        }
        dict for {block shapes} $metal {
            if {$block eq $touch} { continue }
            foreach entry $shapes {
                lassign $entry shape_layer shape_rect
                if {$shape_layer eq $layer && [yc::overlaps $grown $shape_rect]} {
                    yc::fail yc_assemble "route of $net on $layer at [yc::assemble::where $rect] comes within [yc::assemble::um_text $space] of block $block"
                }
            }
        }
    }
}

proc yc::assemble::um_text {nm} {
    format "%g um" [expr {$nm / 1000.0}]
}

proc yc::assemble::where {rect} {
    lassign $rect x0 y0
    format "(%.3f, %.3f) um" [expr {$x0 / 1000.0}] [expr {$y0 / 1000.0}]
}

# ----------------------------------------------------------------------------
#  Placement
# ----------------------------------------------------------------------------
# Blocks are stacked in columns, left-aligned beside the column's channel.
# Returns a list of {column y} in nm, one per block; heights are in nm.

proc yc::assemble::stack {names placements heights gap} {
    set top [dict create]
    set placed {}
    foreach name $names placement $placements height $heights {
        lassign $placement column y
        if {$y eq "auto"} {
            set y [expr {[dict exists $top $column] ? [dict get $top $column] : 0}]
        }
        set here [list $column $y [expr {$y + $height}] $name]
        foreach other $placed {
            lassign $other other_column other_y0 other_y1 other_name
            if {$other_column == $column && $y < $other_y1 + $gap && $other_y0 < $y + $height + $gap} {
                yc::fail yc_assemble "blocks $other_name and $name are closer than [yc::assemble::um_text $gap] in column $column"
            }
        }
        lappend placed $here
        set end [expr {$y + $height + $gap}]
        if {![dict exists $top $column] || [dict get $top $column] < $end} {
            dict set top $column $end
        }
    }
    lmap item $placed { lrange $item 0 1 }
}

# ----------------------------------------------------------------------------
#  Assembly
# ----------------------------------------------------------------------------
# blocks: list of {name {generator args...} placement map}, where placement
# is auto (the column of the block before, stacked above it), {column K}
# or {column K Y} with Y in um, and map is a list of port net pairs.
# ports: the top-level nets that become ports, in order.  Every other net
# gets a plain label.

# Slots of a channel or of the trunk rows, left to right or top down.  With
# a shield net, its line sits on both sides of every signal line, or of the
# guarded lines only where a guard list is given.
proc yc::assemble::slots {nets shield {guarded {}}} {
    if {$shield eq ""} {
        return $nets
    }
    if {[llength $guarded] == 0} {
        set result [list $shield]
        foreach net $nets {
            lappend result $net $shield
        }
        return $result
    }
    set result {}
    foreach net $nets {
        if {$net in $guarded} {
            if {[lindex $result end] ne $shield} { lappend result $shield }
            lappend result $net $shield
        } else {
            lappend result $net
        }
    }
    return $result
}

proc yc::assemble::line_x {channel_x index} {
    variable pitch
    variable line
    expr {$channel_x + $line / 2 + $index * $pitch}
}

proc yc::assemble::build {args} {
    variable families
    variable pin_drop
    variable line
    variable endcap
    variable pitch
    variable channel_gap
    variable min_line
    set cell yc_assemble
    set params [yc::parse_args $cell {blocks {} ports {} gap 2.0 shield {} guard {} pins {} trunks {}} $args]
    set gap [yc::check_length $cell gap [dict get $params gap] 1.8 50.0]
    set shield [dict get $params shield]
    if {$shield ne ""} {
        yc::check_net $cell shield $shield
    }
    set half [expr {$line / 2}]
    if {[llength [dict get $params blocks]] == 0} {
        yc::fail $cell "parameter blocks is empty"
    }

    # blocks, maps and accesses
    set names {}
    set placements {}
    set heights {}
    set column 0
    set nets {}
    foreach entry [dict get $params blocks] {
        if {[llength $entry] != 4} {
            yc::fail $cell "block entry '$entry' is not {name {generator args} placement map}"
        }
        lassign $entry name call placement map
        yc::check_net $cell "block name" $name
        if {$name in $names} {
            yc::fail $cell "block name $name is used twice"
        }
        set generator [lindex $call 0]
        if {![dict exists $families $generator]} {
            yc::fail $cell "block $name: generator '$generator' is not one of [join [dict keys $families] {, }]"
        }
        if {[catch {${generator}_shapes {*}[lrange $call 1 end]} shapes]} {
            yc::fail $cell "block $name: $shapes"
        }
        set labels [yc::assemble::ports_of $name $shapes]
        set map [yc::assemble::check_map $name $labels $map]
        set accesses [yc::assemble::access [dict get $families $generator] $name $labels $map]

        # extent with the access shapes, taken from its lower-left corner
        set body {}
        set local {}
        foreach item $shapes {
            if {[lindex $item 0] ne "label"} { lappend body $item }
        }
        foreach item $accesses { lappend local {*}[dict get $item shapes] }
        lassign [yc::fet::extent [concat $body $local]] x0 y0 x1 y1
        dict set block($name) shapes $body
        dict set block($name) accesses $accesses
        dict set block($name) origin [list $x0 $y0]
        dict set block($name) width [expr {$x1 - $x0}]

        lassign [yc::assemble::check_placement $name $placement $column] column y
        lappend names $name
        lappend placements [list $column $y]
        lappend heights [expr {$y1 - $y0}]
        dict for {port net} $map {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set ports [dict get $params ports]
    yc::assemble::check_ports $ports $nets
    if {$shield ne "" && $shield ni $nets} {
        yc::fail $cell "parameter shield names $shield, which no block map uses"
    }
    set pins [yc::assemble::check_pins [dict get $params pins] $ports]
    set guarded [dict get $params guard]
    foreach net $guarded {
        if {$shield eq ""} {
            yc::fail $cell "parameter guard needs a shield net"
        }
        if {$net ni $nets || $net eq $shield} {
            yc::fail $cell "parameter guard names $net, which is no signal net of a block map"
        }
    }
    set pin_nets [lsort -unique [lmap pin $pins { lindex $pin 0 }]]
    foreach net [dict get $params trunks] {
        if {$net ni $ports} {
            yc::fail $cell "parameter trunks names $net, which is not a port"
        }
        if {$net ni $pin_nets} { lappend pin_nets $net }
    }

    # columns
    set columns {}
    foreach name $names height $heights spot [yc::assemble::stack $names $placements $heights $gap] {
        lassign $spot column y
        if {$column ni $columns} { lappend columns $column }
        dict set block($name) column $column
        dict set block($name) y $y
        if {![info exists column_top($column)] || $column_top($column) < $y + $height} {
            set column_top($column) [expr {$y + $height}]
        }
    }
    set columns [lsort -integer $columns]
    set by_net [dict create]
    foreach net $nets { dict set by_net $net {} }
    foreach name $names {
        foreach item [dict get $block($name) accesses] {
            dict set item block $name
            dict lappend by_net [dict get $item net] $item
        }
    }

    # a net with two or more accesses gets a line in each column holding one.
    # The shield net is always routed, on the shield lines of every channel.
    set routed {}
    dict for {net items} $by_net {
        if {[llength $items] > 1 || $net eq $shield || $net in $pin_nets} { lappend routed $net }
    }
    foreach c $columns { set lines($c) {} }
    foreach net $routed {
        # with a guard list the shield net also takes a line of its own in
        # every column that it reaches, since not every channel holds guards
        if {$net eq $shield && [llength $guarded] == 0} { continue }
        foreach item [dict get $by_net $net] {
            set c [dict get $block([dict get $item block]) column]
            if {$net ni $lines($c)} { lappend lines($c) $net }
        }
    }
    set x 0
    foreach c $columns {
        set slots($c) [yc::assemble::slots $lines($c) $shield $guarded]
        set channel_x($c) $x
        set left($c) [expr {$x + [llength $slots($c)] * $pitch + $channel_gap}]
        set width 0
        foreach name $names {
            if {[dict get $block($name) column] == $c} {
                set width [expr {max($width, [dict get $block($name) width])}]
            }
        }
        set x [expr {$left($c) + $width + $gap}]
    }

    # blocks in place
    set shapes {}
    set placed [dict create]
    set bottom Inf
    foreach name $names {
        lassign [dict get $block($name) origin] ox oy
        set dx [expr {$left([dict get $block($name) column]) - $ox}]
        set dy [expr {[dict get $block($name) y] - $oy}]
        set moved {}
        foreach item [dict get $block($name) shapes] {
            lappend moved [list [lindex $item 0] [yc::assemble::shift [lindex $item 1] $dx $dy]]
        }
        lappend shapes {*}$moved
        dict set placed $name $moved
        dict set block($name) shift [list $dx $dy]
        set bottom [expr {min($bottom, [dict get $block($name) y])}]
    }

    # nets that span columns meet on trunks below every column
    set trunks {}
    foreach net $routed {
        set span 0
        foreach c $columns { if {$net in $lines($c)} { incr span } }
        if {$span > 1 || $net in $pin_nets} { lappend trunks $net }
    }
    set trunk_slots [yc::assemble::slots $trunks $shield $guarded]
    set pin_edge [expr {$bottom - $gap - ([llength $trunk_slots] - 1) * $pitch - $half - $endcap - $pin_drop}]

    # routes; a shield port joins the shield line next to its column
    set routes {}
    set vias {}
    foreach net $routed {
        set line_ends [dict create]
        foreach item [dict get $by_net $net] {
            set name [dict get $item block]
            lassign [dict get $block($name) shift] dx dy
            set c [dict get $block($name) column]
            set lx [yc::assemble::line_x $channel_x($c) [lindex [lsearch -exact -all $slots($c) $net] end]]
            set y [expr {[dict get $item y] + $dy}]
            set stub_touch [expr {[dict get $item stub_touch] ? $name : ""}]
            foreach local [dict get $item shapes] {
                lassign $local layer rect
                set rect [yc::assemble::shift $rect $dx $dy]
                if {[string match via* $layer]} {
                    lappend vias [list $layer $rect]
                } else {
                    lappend routes [list $net $layer $rect $stub_touch]
                }
            }
            set jog_touch [expr {[dict get $item abut] ? $name : ""}]
            lappend routes [list $net m4 [list [expr {$lx - $half - $endcap}] [expr {$y - $half}] \
                                               [expr {[dict get $item x] + $dx}] [expr {$y + $half}]] $jog_touch]
            lappend vias [list via4 [yc::centred $lx $y $line $line]]
            dict lappend line_ends $lx $y
        }
        set drops [lmap pin $pins { if {[lindex $pin 0] ne $net} { continue } ; lindex $pin 1 }]
        if {$net eq $shield} {
            # shield pins drop from the lowest shield trunk
            set ty [expr {$bottom - $gap - [lindex [lsearch -exact -all $trunk_slots $net] end] * $pitch}]
            lappend routes {*}[yc::assemble::drops $net $drops $ty $pin_edge]
            foreach x $drops { lappend vias [list via4 [yc::centred $x $ty $line $line]] }
            continue
        }
        set trunk [lsearch -exact $trunk_slots $net]
        if {$trunk >= 0} {
            set ty [expr {$bottom - $gap - $trunk * $pitch}]
            set xs [dict keys $line_ends]
            foreach lx $xs {
                dict lappend line_ends $lx $ty
                lappend vias [list via4 [yc::centred $lx $ty $line $line]]
            }
            foreach x $drops { lappend vias [list via4 [yc::centred $x $ty $line $line]] }
            set span [concat $xs $drops]
            lappend routes [list $net m4 [list [expr {[tcl::mathfunc::min {*}$span] - $half - $endcap}] [expr {$ty - $half}] \
                                               [expr {[tcl::mathfunc::max {*}$span] + $half + $endcap}] [expr {$ty + $half}]] ""]
            lappend routes {*}[yc::assemble::drops $net $drops $ty $pin_edge]
        }
        dict for {lx ys} $line_ends {
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {$high - $low < $min_line} { set high [expr {$low + $min_line}] }
            lappend routes [list $net m5 [list [expr {$lx - $half}] [expr {$low - $half - $endcap}] \
                                               [expr {$lx + $half}] [expr {$high + $half + $endcap}]] ""]
        }
    }
    if {$shield ne ""} {
        lassign [yc::assemble::shield_grid $shield $columns [array get channel_x] [array get slots] \
                     [array get column_top] $trunk_slots [expr {$bottom - $gap}]] grid grid_vias
        lappend routes {*}$grid
        lappend vias {*}$grid_vias
    }
    yc::assemble::check_routes $routes $placed
    foreach route $routes { lappend shapes [lrange $route 1 2] }
    lappend shapes {*}$vias

    # labels on the first access of each net, ports first and in order.  A
    # routed net is labelled on its jog between channel and column, because
    # Magic moves a label off a Metal3 square that holds a Via3.
    set order $ports
    foreach net $nets {
        if {$net ni $ports} { lappend order $net }
    }
    foreach net $order {
        set item [lindex [dict get $by_net $net] 0]
        set name [dict get $item block]
        lassign [dict get $block($name) shift] dx dy
        set kind [expr {$net in $ports ? "label" : "text"}]
        set pin [lsearch -inline -index 0 $pins $net]
        if {$pin ne ""} {
            set x [lindex $pin 1]
            lappend shapes [list $kind $net m5 [list [expr {$x - $half}] $pin_edge [expr {$x + $half}] [expr {$pin_edge + $line}]]]
        } elseif {$net in $routed} {
            set lx [expr {$left([dict get $block($name) column]) - $channel_gap / 2}]
            set rect [yc::centred $lx [expr {[dict get $item y] + $dy}] $line $line]
            lappend shapes [list $kind $net m4 $rect]
        } else {
            lappend shapes [list $kind $net [dict get $item layer] [yc::assemble::shift [dict get $item rect] $dx $dy]]
        }
    }
    return $shapes
}

# Pins are {net x} in nm: each is a Metal5 drop from the net's trunk to the
# cell's lower edge.  Pins keep pin_space between centres.
proc yc::assemble::check_pins {pins ports} {
    variable pin_space
    if {[llength $pins] % 2 != 0} {
        yc::fail yc_assemble "parameter pins must be net x pairs, got '$pins'"
    }
    set result {}
    foreach {net x} $pins {
        if {$net ni $ports} {
            yc::fail yc_assemble "parameter pins names $net, which is not a port"
        }
        set nm [yc::check_length yc_assemble "pin $net x" $x -2000.0 2000.0]
        foreach other $result {
            lassign $other other_net other_x
            if {abs($other_x - $nm) < $pin_space} {
                yc::fail yc_assemble "pins $other_net and $net lie closer than [yc::assemble::um_text $pin_space]"
            }
        }
        lappend result [list $net $nm]
    }
    return $result
}

proc yc::assemble::drops {net xs ty edge} {
    variable line
    variable endcap
    set half [expr {$line / 2}]
    lmap x $xs {
        list $net m5 [list [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$ty + $half + $endcap}]] ""
    }
}

# Shield lines run from the lowest shield trunk to the top of their column,
# and every shield trunk spans all channels with a Via4 on each shield line.
# Returns {routes vias}.
proc yc::assemble::shield_grid {shield columns channel_x slots column_top trunk_slots trunk_top} {
    variable line
    variable endcap
    variable pitch
    set half [expr {$line / 2}]
    set xs {}
    foreach c $columns {
        foreach index [lsearch -exact -all [dict get $slots $c] $shield] {
            lappend xs [list $c [yc::assemble::line_x [dict get $channel_x $c] $index]]
        }
    }
    set ys {}
    foreach index [lsearch -exact -all $trunk_slots $shield] {
        lappend ys [expr {$trunk_top - $index * $pitch}]
    }
    set low [tcl::mathfunc::min {*}$ys]
    set routes {}
    set vias {}
    foreach spot $xs {
        lassign $spot c lx
        lappend routes [list $shield m5 [list [expr {$lx - $half}] [expr {$low - $half - $endcap}] \
                                              [expr {$lx + $half}] [dict get $column_top $c]] ""]
        foreach ty $ys {
            lappend vias [list via4 [yc::centred $lx $ty $line $line]]
        }
    }
    set x_low [tcl::mathfunc::min {*}[lmap spot $xs { lindex $spot 1 }]]
    set x_high [tcl::mathfunc::max {*}[lmap spot $xs { lindex $spot 1 }]]
    foreach ty $ys {
        lappend routes [list $shield m4 [list [expr {$x_low - $half - $endcap}] [expr {$ty - $half}] \
                                              [expr {$x_high + $half + $endcap}] [expr {$ty + $half}]] ""]
    }
    list $routes $vias
}

proc yc_assemble_shapes {args} {
    yc::assemble::build {*}$args
}

proc yc_assemble {args} {
    yc::paint_shapes [yc_assemble_shapes {*}$args]
}
