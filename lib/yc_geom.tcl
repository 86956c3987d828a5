# ============================================================================
#  yc_geom.tcl  Shape lists, parameter checks and Magic painting
# ============================================================================

namespace eval yc {
    # all geometry is held in integer nanometres
    variable grid_nm 5
}

# ----------------------------------------------------------------------------
#  Parameter checks
# ----------------------------------------------------------------------------

proc yc::fail {cell message} {
    error "$cell: $message" {} [list YUCAP PARAM $cell]
}

# Returns the value in nm.  A length must lie on step_nm, which is the
# 5 nm grid unless the caller needs a coarser one.
proc yc::check_length {cell name value min_um max_um {step_nm 5}} {
    if {$value eq ""} {
        yc::fail $cell "parameter $name is missing (allowed $min_um to $max_um um)"
    }
    if {![string is double -strict $value]} {
        yc::fail $cell "parameter $name = '$value' is not a number (allowed $min_um to $max_um um)"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6} {
        yc::fail $cell "parameter $name = $value um is finer than 1 nm"
    }
    if {$nm < round($min_um * 1000.0) || $nm > round($max_um * 1000.0)} {
        yc::fail $cell "parameter $name = $value um is outside $min_um to $max_um um"
    }
    if {$nm % $step_nm != 0} {
        set step_um [format %g [expr {$step_nm / 1000.0}]]
        yc::fail $cell "parameter $name = $value um is not a multiple of $step_um um"
    }
    return $nm
}

proc yc::check_integer {cell name value min max} {
    if {$value eq ""} {
        yc::fail $cell "parameter $name is missing (allowed $min to $max)"
    }
    if {![string is integer -strict $value]} {
        yc::fail $cell "parameter $name = '$value' is not an integer (allowed $min to $max)"
    }
    if {$value < $min || $value > $max} {
        yc::fail $cell "parameter $name = $value is outside $min to $max"
    }
    return [expr {int($value)}]
}

proc yc::check_net {cell name value} {
    if {$value eq ""} {
        yc::fail $cell "parameter $name is empty (a net name such as VCM is needed)"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        yc::fail $cell "parameter $name = '$value' is not a plain net name (a letter, then letters, digits or _)"
    }
    return $value
}

# Reads "name value ..." pairs against a dict of defaults; an unknown key fails.
proc yc::parse_args {cell defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        yc::fail $cell "parameters must be name value pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {
            yc::fail $cell "unknown parameter $key (known: [join [dict keys $defaults] {, }])"
        }
        dict set result $key $value
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Rectangles
# ----------------------------------------------------------------------------

proc yc::rect {x0 y0 x1 y1} {
    list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc yc::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

# True also where the two only share an edge or a corner
proc yc::touches {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}
}

proc yc::bound {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
}

# Rectangle minus a list of cut rectangles, as a list of rectangles
proc yc::subtract {rect cuts} {
    set pieces [list $rect]
    foreach cut $cuts {
        set kept {}
        lassign $cut cx0 cy0 cx1 cy1
        foreach piece $pieces {
            if {![yc::overlaps $piece $cut]} {
                lappend kept $piece
                continue
            }
            lassign $piece x0 y0 x1 y1
            if {$y0 < $cy0} { lappend kept [list $x0 $y0 $x1 $cy0] }
            if {$cy1 < $y1} { lappend kept [list $x0 $cy1 $x1 $y1] }
            set my0 [expr {max($y0, $cy0)}]
            set my1 [expr {min($y1, $cy1)}]
            if {$x0 < $cx0} { lappend kept [list $x0 $my0 $cx0 $my1] }
            if {$cx1 < $x1} { lappend kept [list $cx1 $my0 $x1 $my1] }
        }
        set pieces $kept
    }
    return $pieces
}

# Four sides of the band between two nested boxes
proc yc::ring {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    list [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
         [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]
}

proc yc::grow {rect d} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]
}

# Nearest point of the 5 nm grid
proc yc::snap {value} {
    variable grid_nm
    expr {$grid_nm * round($value / double($grid_nm))}
}

proc yc::centred {x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    list [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Local unit coordinates to cell coordinates: flip x by fx, y by fy, then move
proc yc::place {rect cx cy fx fy} {
    lassign $rect x0 y0 x1 y1
    yc::rect [expr {$cx + $fx * $x0}] [expr {$cy + $fy * $y0}] \
             [expr {$cx + $fx * $x1}] [expr {$cy + $fy * $y1}]
}

# ----------------------------------------------------------------------------
#  Shape lists
# ----------------------------------------------------------------------------
# A shape list holds {layer rect} pairs, {label name layer rect} entries for
# ports and {text name layer rect} entries for plain labels.

proc yc::um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

# Paints a shape list into the edit cell.  Metal goes first so that every
# contact lands on existing metal, labels become ports in list order, and
# text entries stay plain labels.
proc yc::paint_shapes {shapes} {
    set order {nwell pdiff ndiff psd nsd poly pdc ndc psc nsc pc
               m1 m2 m3 m4 m5 m6 m7 mimcap mimcc via1 via2 via3 via4 via5 via6}
    foreach layer $order {
        foreach entry $shapes {
            if {[lindex $entry 0] ne "label" && [lindex $entry 0] eq $layer} {
                lassign [lindex $entry 1] x0 y0 x1 y1
                box values [yc::um $x0] [yc::um $y0] [yc::um $x1] [yc::um $y1]
                paint $layer
            }
        }
    }
    set index 0
    foreach entry $shapes {
        if {[lindex $entry 0] ne "label"} { continue }
        lassign $entry - name layer rect
        lassign $rect x0 y0 x1 y1
        box values [yc::um $x0] [yc::um $y0] [yc::um $x1] [yc::um $y1]
        label $name c $layer
        select area label
        port make [incr index]
        select clear
    }
    foreach entry $shapes {
        if {[lindex $entry 0] ne "text"} { continue }
        lassign $entry - name layer rect
        lassign $rect x0 y0 x1 y1
        box values [yc::um $x0] [yc::um $y0] [yc::um $x1] [yc::um $y1]
        label $name c $layer
    }
}
