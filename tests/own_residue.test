# ============================================================================
#  own_residue.test  Residue run at tt on the own extraction
# ============================================================================

source [file join $root checks own_residue.tcl]

namespace eval ownresiduetest {
    variable limits {
[[spec]]
name   = "settling"
figure = "settle.t_settle_ns"
max    = 40

[[spec]]
name   = "residue_error"
figure = "residue.err_max_mv"
max    = 1.0
unit   = "mV"

[[spec]]
name   = "cap_spread"
max    = 0.1
}
}

# ----------------------------------------------------------------------------
#  Limit of the row
# ----------------------------------------------------------------------------

test own-residue-limit "the residue row's max is read, not a neighbour's" -body {
    own_residue::limit $ownresiduetest::limits
} -result 1.0

test own-residue-limit-locked "the locked limits file gives 1.0 mV" -body {
    own_residue::limit [own_residue::contents [file join $root signoff mdac.limits.toml]]
} -result 1.0

test own-residue-limit-missing "a limits file without the row fails" -body {
    own_residue::limit [string map {residue_error residue_other} $ownresiduetest::limits]
} -returnCodes error -result {own_residue: the limits file has no residue_error row}

test own-residue-limit-no-max "a row without a max fails" -body {
    own_residue::limit [string map {"max    = 1.0" "min    = 1.0"} $ownresiduetest::limits]
} -returnCodes error -result {own_residue: the residue_error row has no max}

# ----------------------------------------------------------------------------
#  Judgement
# ----------------------------------------------------------------------------

test own-residue-past "1.0001 mV fails" -body {
    own_residue::judge "err_code3_mv = -1.0001\nerr_max_mv = 1.0001" 1.0
} -result {0 {own_residue: tt: FAIL: err_max_mv = 1.0001 mV, over the 1.0 mV of the residue row}}

test own-residue-inside "0.9999 mV passes" -body {
    own_residue::judge "err_max_mv = 0.9999" 1.0
} -result {1 {own_residue: tt: pass: err_max_mv = 0.9999 mV, within 1.0 mV}}

test own-residue-no-figure "a report without err_max_mv fails" -body {
    own_residue::judge "err_code3_mv = 0.5" 1.0
} -returnCodes error -result {own_residue: the log has no err_max_mv line}

test own-residue-garbled "a garbled err_max_mv fails" -body {
    own_residue::judge "err_max_mv = 0.5.1" 1.0
} -returnCodes error -result {own_residue: 'err_max_mv = 0.5.1' is not 'err_max_mv = number'}

# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

test own-residue-deck "the deck holds the tt libraries and the netlist, and the bench without its title" -body {
    set deck [own_residue::deck /kit /run/yc_mdac3.spice "Title line\nVdd vdd 0 1.2\n.control\ntran 1n 10n\n.endc\n.end"]
    set lines [split $deck \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 4] [lsearch -inline $lines {.include /run/*}] \
         [lsearch $lines {Title line}] [lsearch $lines {.temp 27}] [lindex $lines end]
} -result {{Residue of yc_mdac3 at tt on the own extraction} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ} {.include /run/yc_mdac3.spice} -1 8 .end}

test own-residue-deck-no-control "a bench without a .control block fails" -body {
    own_residue::deck /kit /run/yc_mdac3.spice "Title line\nVdd vdd 0 1.2\n.end"
} -returnCodes error -result {own_residue: the bench has no .control block or no .end}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

test own-residue-no-kit "the command fails without PDK_ROOT" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    list [catch {exec tclsh [file join $root checks own_residue.tcl]} message] [lindex [split $message \n] 0]
} -cleanup {
    array set ::env $saved
} -result {1 {own_residue: tt: FAIL: own_residue: PDK_ROOT is not set}}

test own-residue-no-netlist "the command fails where the own extraction is missing" -setup {
    set folder [file join [tcltest::temporaryDirectory] own_residue_empty]
    file delete -force $folder
    file mkdir [file join $folder signoff] [file join $folder bench]
    file copy [file join $root signoff mdac.limits.toml] [file join $folder signoff]
    file copy [file join $root bench residue.sp] [file join $folder bench]
} -body {
    set here [pwd]
    cd $folder
    set code [catch {exec tclsh [file join $root checks own_residue.tcl]} message]
    cd $here
    list $code [string match {own_residue: tt: FAIL: own_residue: ngspice*} $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}
