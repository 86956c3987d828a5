# ============================================================================
#  switch_bench.test  Switch Ron and charge post-processing and hand checks
# ============================================================================

source [file join $root bench switch_post.tcl]
source [file join $root tests fixture.tcl]

namespace eval switch_bench {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable instances {tg xtg n xn ntop xntop p xp cm xcm}
}

proc switch_bench::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# One "NAME = number" line of a log; none, two or a garbled one is an error
proc switch_bench::figure {text name} {
    variable number
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] != 1} {
        error "switch_bench: the log has $name [llength $lines] times, not once"
    }
    if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" [lindex $lines 0] - value]} {
        error "switch_bench: '[string trim [lindex $lines 0]]' is not '$name = number'"
    }
    return $value
}

# Gate-oxide capacitance in F/m2 of sg13g2_lv_TYPE in one corner section:
# epsroxo eps0 / toxo, with toxo scaled by the section's factor
proc switch_bench::oxide {parameters corners section type} {
    variable number
    set start [string first ".model sg13g2_lv_${type}_psp " $parameters]
    if {$start < 0} {
        error "switch_bench: the model file has no sg13g2_lv_${type}_psp"
    }
    set card [string range $parameters $start end]
    set next [string first "\n.model" $card]
    if {$next > 0} { set card [string range $card 0 $next] }
    if {![regexp "\\mtoxo\\s*=\\s*'($number)\\*sg13g2_lv_${type}_toxo'" $card - thickness]} {
        error "switch_bench: sg13g2_lv_${type}_psp has no toxo = 'number*sg13g2_lv_${type}_toxo'"
    }
    if {![regexp "\\mepsroxo\\s*=\\s*($number)\\s" $card - permittivity]} {
        error "switch_bench: sg13g2_lv_${type}_psp has no epsroxo = number"
    }
    if {![regexp -nocase "\\n\\.lib\\s+$section\\s*\\n(.*?)\\n\\.endl\\s+$section\\M" "\n$corners" - body]} {
        error "switch_bench: the corner file has no section $section"
    }
    set factors [regexp -all -inline -line "^\\s*\\.param\\s+sg13g2_lv_${type}_toxo\\s*=.*\$" $body]
    if {[llength $factors] != 1} {
        error "switch_bench: section $section sets sg13g2_lv_${type}_toxo [llength $factors] times, not once"
    }
    if {![regexp "=\\s*($number)\\s*\$" [lindex $factors 0] - factor]} {
        error "switch_bench: '[string trim [lindex $factors 0]]' is not a number"
    }
    expr {$permittivity * 8.8541878e-12 / ($thickness * $factor)}
}

# Log, deck, netlist and post log of the bench at one corner, from its fixture
proc switch_bench::bench_run {corner} {
    set name switch_$corner
    dict create log [fixture::content $name run.out] deck [fixture::deck $name] \
        netlist [fixture::netlist $name] post [fixture::content $name post.out]
}

# Whether LOW <= VALUE <= HIGH
proc switch_bench::inside {value low high} {
    expr {$value >= $low && $value <= $high}
}

# ----------------------------------------------------------------------------
#  Largest Ron of a sweep
# ----------------------------------------------------------------------------

proc sweep_log {cell points} {
    set lines [list "No. of Data Rows : [llength $points]" \
        [string repeat - 60] "Index   v-sweep         v(a_$cell)         sweep_$cell" [string repeat - 60]]
    set index 0
    foreach {volts ohms} $points {
        lappend lines [format "%d\t%.8e\t%.8e\t%.8e\t" $index $volts $volts $ohms]
        incr index
    }
    lappend lines "Doing analysis at TEMP = 27.000000"
    join $lines \n
}

set tg_points {0.35 230.0 0.60 290.0 0.70 410.0 0.85 330.0}
set cm_points {0.60 1083.0 0.70 1650.0 0.75 1999.0}

test switch-bench-report "largest Ron and its voltage of both sweeps" -body {
    switches::report "[sweep_log tg $tg_points]\n\n[sweep_log cm $cm_points]"
} -result {tg: 4 points from 0.350 to 0.850 V
ron_tg_ohm = 410.00
ron_tg_at_v = 0.700
cm: 3 points from 0.600 to 0.750 V
ron_cm_ohm = 1999.00
ron_cm_at_v = 0.750}

test switch-bench-largest-last "a larger value after a smaller one is picked" -body {
    switches::largest [switches::sweep [sweep_log tg {0.35 300.00 0.60 300.01 0.85 200}] tg] tg
} -result {300.01 0.6}

test switch-bench-largest-first "the same values swapped pick the other point" -body {
    switches::largest [switches::sweep [sweep_log tg {0.35 300.01 0.60 300.00 0.85 200}] tg] tg
} -result {300.01 0.35}

test switch-bench-range-edge "a sweep ending 0.4 mV short passes, 0.6 mV short fails" -body {
    set near [switches::largest [switches::sweep [sweep_log cm {0.60 1000 0.7496 1200}] cm] cm]
    catch {switches::largest [switches::sweep [sweep_log cm {0.60 1000 0.7494 1200}] cm] cm} message
    list $near $message
} -result {{1200.0 0.7496} {switch: the cm sweep runs from 0.6 to 0.7494 V, not 0.6 to 0.75 V}}

test switch-bench-range-start "a sweep starting past its range fails" -body {
    catch {switches::largest [switches::sweep [sweep_log tg {0.36 300 0.85 200}] tg] tg} message
    set message
} -result {switch: the tg sweep runs from 0.36 to 0.85 V, not 0.35 to 0.85 V}

test switch-bench-missing "a log without the sweep fails" -body {
    catch {switches::report [sweep_log tg $tg_points]} message
    set message
} -result {switch: the log holds the cm sweep 0 times, not once}

test switch-bench-empty "an empty log fails" -body {
    catch {switches::report ""} message
    set message
} -result {switch: the log holds the tg sweep 0 times, not once}

test switch-bench-twice "a sweep printed twice fails" -body {
    catch {switches::sweep "[sweep_log tg $tg_points]\n[sweep_log tg $tg_points]" tg} message
    set message
} -result {switch: the log holds the tg sweep more than once}

test switch-bench-garbled "a garbled Ron fails" -body {
    catch {switches::sweep [string map {4.10000000e+02 4.1#0e+02} [sweep_log tg $tg_points]] tg} message
    set message
} -result {switch: line 7 of the tg sweep has 4.1#0e+02}

test switch-bench-short-row "a row without its Ron fails" -body {
    set text [regsub -line {^(2\t\S+\t\S+)\t\S+\t$} [sweep_log tg $tg_points] {\1}]
    catch {switches::sweep $text tg} message
    string match "switch: line 7 of the tg sweep is garbled: *" $message
} -result 1

test switch-bench-cut "a sweep cut short by a stray line fails on its range" -body {
    set text [regsub -line {^2\t.*$} [sweep_log tg $tg_points] {Warning: singular matrix}]
    catch {switches::largest [switches::sweep $text tg] tg} message
    set message
} -result {switch: the tg sweep runs from 0.35 to 0.6 V, not 0.35 to 0.85 V}

test switch-bench-negative "a negative Ron fails" -body {
    catch {switches::largest [switches::sweep [sweep_log tg {0.35 300 0.60 -20 0.85 200}] tg] tg} message
    set message
} -result {switch: the tg sweep has Ron -20.0 ohm at 0.6 V}

test switch-bench-command "the command fails on a missing log" -body {
    set missing [file join $root tests cases no_such.log]
    list [catch {exec tclsh [file join $root bench switch_post.tcl] $missing} message] \
        [string match "*no_such.log*" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Switch devices and operating points
# ----------------------------------------------------------------------------
# X1 has drain and source swapped, as the extractor writes them.

set switch_netlist {* cells
.subckt yc_switch_n A B EN VDD VSS
X0 enbuf enb VDD VDD sg13_lv_pmos w=4u l=0.3u
X1 A enbuf B VSS sg13_lv_nmos ad=0.38p w=2u l=0.3u
X2 B enbuf A VSS sg13_lv_nmos w=2u l=0.3u
X3 A A A VSS sg13_lv_nmos w=2u l=0.3u
.ends}

test switch-bench-devices "devices joining A and B, swapped ones too, dummies left out" -body {
    switches::channel_devices $switch_netlist yc_switch_n
} -result {x1 {model sg13_lv_nmos m 1 w 2 l 0.3} x2 {model sg13_lv_nmos m 1 w 2 l 0.3}}

test switch-bench-devices-gate "a channel device gated from A fails" -body {
    catch {switches::channel_devices [string map {"X2 B enbuf A" "X2 B A A"} $switch_netlist] yc_switch_n} message
    set message
} -result {switch: device x2 of yc_switch_n has its gate on a}

test switch-bench-devices-other-cell "devices of another subcircuit are left out" -body {
    set text ".subckt yc_switch_p A B EN VDD VSS\nX2 A enb B VDD sg13_lv_pmos w=4u l=0.3u\n.ends\n$switch_netlist"
    switches::channel_devices $text yc_switch_n
} -result {x1 {model sg13_lv_nmos m 1 w 2 l 0.3} x2 {model sg13_lv_nmos m 1 w 2 l 0.3}}

test switch-bench-devices-none "a cell with no device between A and B fails" -body {
    set text [regsub -all -line {^X[12] .*$} $switch_netlist {}]
    catch {switches::channel_devices $text yc_switch_n} message
    set message
} -result {switch: no device of yc_switch_n joins A and B}

test switch-bench-devices-width "a garbled width fails" -body {
    catch {switches::channel_devices [string map {"ad=0.38p w=2u" "ad=0.38p w=2#u"} $switch_netlist] \
        yc_switch_n} message
    set message
} -result {switch: device x1 of yc_switch_n has no w in um}

set switch_show {
     device n.xn.x2.nsg13_lv_nmo n.xn.x1.nsg13_lv_nmo n.xtg.x0.nsg13_lv_pm
      model xn.x2:sg13g2_lv_nmos_ xn.x1:sg13g2_lv_nmos_ xtg.x0:sg13g2_lv_pmo
        gds            0.00104375            0.00104375           0.000123863
        vth              0.366588              0.366588              0.468956
}

test switch-bench-points "operating points grouped by instance" -body {
    switches::operating_points $switch_show {gds vth}
} -result {xn {x2 {gds 0.00104375 vth 0.366588} x1 {gds 0.00104375 vth 0.366588}} xtg {x0 {gds 0.000123863 vth 0.468956}}}

test switch-bench-points-garbled "a garbled value fails" -body {
    catch {switches::operating_points [string map {0.000123863 0.0001#3} $switch_show] {gds vth}} message
    set message
} -result {switch: line 4 has 0.0001#3 for gds of xtg.x0}

test switch-bench-points-short "a row shorter than its device line fails" -body {
    catch {switches::operating_points [regsub {0.468956\n} $switch_show "\n"] {gds vth}} message
    string match "switch: line 5 does not match its device line: vth *" $message
} -result 1

# ----------------------------------------------------------------------------
#  Hand-check readers
# ----------------------------------------------------------------------------

set switch_parameters {.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                  epsroxo       =  3.9    nsubo = 1.0e+23
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'                  epsroxo       =  3.9    nsubo = 4.6e+23
}
set switch_corners {.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
.ENDL mos_tt
.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
.ENDL mos_ss
}

test switch-bench-oxide "Cox of each type and corner in mF/m2" -body {
    lmap {section type} {mos_tt nmos mos_tt pmos mos_ss nmos} {
        format %.3f [expr {[switch_bench::oxide $switch_parameters $switch_corners $section $type] * 1e3}]
    }
} -result {15.413 17.525 14.820}

test switch-bench-oxide-no-factor "a section without the type's factor fails" -body {
    catch {switch_bench::oxide $switch_parameters $switch_corners mos_ss pmos} message
    set message
} -result {switch_bench: section mos_ss sets sg13g2_lv_pmos_toxo 0 times, not once}

test switch-bench-oxide-garbled "a garbled thickness fails" -body {
    catch {switch_bench::oxide [string map {2.2404e-09 2.24#04e-09} $switch_parameters] $switch_corners \
        mos_tt nmos} message
    set message
} -result {switch_bench: sg13g2_lv_nmos_psp has no toxo = 'number*sg13g2_lv_nmos_toxo'}

test switch-bench-oxide-no-section "a missing corner section fails" -body {
    catch {switch_bench::oxide $switch_parameters $switch_corners mos_ff nmos} message
    set message
} -result {switch_bench: the corner file has no section mos_ff}

test switch-bench-figure-garbled "a garbled figure fails" -body {
    catch {switch_bench::figure "ron_n_ohm = 2.3#8e+02\n" ron_n_ohm} message
    set message
} -result {switch_bench: 'ron_n_ohm = 2.3#8e+02' is not 'ron_n_ohm = number'}

test switch-bench-figure-missing "a missing figure fails" -body {
    catch {switch_bench::figure "ron_p_ohm = 278\n" ron_n_ohm} message
    set message
} -result {switch_bench: the log has ron_n_ohm 0 times, not once}

# ----------------------------------------------------------------------------
#  Ron against 1 / sum(gds)
# ----------------------------------------------------------------------------
# The extracted cells carry no wiring resistance, so the bench differs from
# 1 / sum(gds) only by the drop across the channel.  The bench divides that
# drop by the current while gds is the slope at the drop, so the bench reads
# low by about Vds / 2 (VGS - Vth), which is 4 % for yc_switch_cm (11 mV
# against 0.13 V on its PMOS).  The bench must lie from 10 % below to 5 %
# above the hand figure.  A factor of 2 fails.

proc switch_bench::ron_fits {ratio} {
    switch_bench::inside $ratio 0.90 1.05
}

test switch-bench-ron-window "Ron from 10 % below to 5 % above, and just past each end" -body {
    lmap ratio {0.899 0.90 1.0 1.05 1.051 0.5 2.0} { switch_bench::ron_fits $ratio }
} -result {0 1 1 1 0 0 0}

set switch_bench::tt_run ""

test switch-bench-ron-hand "Ron of every cell at tt against 1 / sum(gds) of its switch devices" -body {
    set switch_bench::tt_run [switch_bench::bench_run tt]
    set log [dict get $switch_bench::tt_run log]
    set netlist [dict get $switch_bench::tt_run netlist]
    set points [switches::operating_points $log {gds vgs vth}]
    set names {tg ron_tg_mid_ohm n ron_n_ohm ntop ron_ntop_ohm p ron_p_ohm cm ron_cm_low_ohm}
    set misses {}
    foreach {cell name} $names {
        set instance [dict get $switch_bench::instances $cell]
        set conductance 0.0
        set devices [switches::channel_devices $netlist yc_switch_$cell]
        foreach device [dict keys $devices] {
            if {![dict exists $points $instance $device gds]} {
                error "switch_bench: the log has no gds of $instance.$device"
            }
            set conductance [expr {$conductance + [dict get $points $instance $device gds]}]
        }
        set bench [switch_bench::figure $log $name]
        set ratio [expr {$bench * $conductance}]
        puts [format "%s Ron at tt: bench %.2f ohm, %d devices, 1 / sum(gds) %.2f ohm, ratio %.4f" \
            $cell $bench [dict size $devices] [expr {1.0 / $conductance}] $ratio]
        if {![switch_bench::ron_fits $ratio]} {
            lappend misses $cell
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------------
#  Injected charge against half the channel charge
# ----------------------------------------------------------------------------
# The hand figure is -W L Cox (VGS - Vth) / 2 over the n switch devices, with
# Cox from the kit's toxo and epsroxo at the run's corner and VGS and Vth from
# the operating point.  It leaves out the overlap feedthrough of the falling
# gate (more charge) and the share that the channel returns to the source
# during the edge (less), so the bench must lie within 40 % of it with the
# same sign.  A factor of 2 either way fails.

proc switch_bench::charge_fits {ratio} {
    switch_bench::inside $ratio 0.6 1.4
}

test switch-bench-charge-window "charge within 40 %, and just past each end" -body {
    lmap ratio {0.599 0.6 1.0 1.4 1.401 -1.0 0.5 2.0} { switch_bench::charge_fits $ratio }
} -result {0 1 1 1 0 0 0 0}

test switch-bench-charge-hand "n switch charge at tt against half its channel charge" -body {
    if {$switch_bench::tt_run eq ""} {
        error "switch_bench: the tt run of the Ron check did not complete"
    }
    set log [dict get $switch_bench::tt_run log]
    set deck [dict get $switch_bench::tt_run deck]
    if {![regexp -line {^\.lib\s+(\S*cornerMOSlv\.lib)\s+(\S+)\s*$} $deck - corners section]} {
        error "switch_bench: the deck loads no cornerMOSlv.lib section"
    }
    set folder [file dirname $corners]
    set oxide [switch_bench::oxide [switch_bench::read_text [file join $folder sg13g2_moslv_parm.lib]] \
        [switch_bench::read_text $corners] $section nmos]

    set points [switches::operating_points $log {gds vgs vth}]
    set channel 0.0
    set devices [switches::channel_devices [dict get $switch_bench::tt_run netlist] yc_switch_n]
    dict for {device size} $devices {
        if {[dict get $size model] ne "sg13_lv_nmos"} {
            error "switch_bench: device $device of yc_switch_n is [dict get $size model]"
        }
        foreach name {vgs vth} {
            if {![dict exists $points xqn $device $name]} {
                error "switch_bench: the log has no $name of xqn.$device"
            }
        }
        set overdrive [expr {[dict get $points xqn $device vgs] - [dict get $points xqn $device vth]}]
        set area [expr {[dict get $size w] * [dict get $size l] * [dict get $size m] * 1e-12}]
        set channel [expr {$channel + $area * $oxide * $overdrive}]
    }
    set hand [expr {-$channel / 2 * 1e15}]
    set bench [switch_bench::figure $log q_n_fc]
    set ratio [expr {$bench / $hand}]
    puts [format "n charge at tt: bench %.3f fC, Cox %.2f fF/um2, %d devices, hand %.3f fC, ratio %.3f" \
        $bench [expr {$oxide * 1e3}] [dict size $devices] $hand $ratio]
    switch_bench::charge_fits $ratio
} -result 1
