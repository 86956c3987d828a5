# ============================================================================
#  yc_ota.tcl  Two-stage fully differential op-amp of the MDAC
# ============================================================================

source [file join [file dirname [info script]] yc_assemble.tcl]

namespace eval yc::ota {
    variable ports {INP INN OUTP OUTN CMFB CMC_OUT CMC_IN VBP IBIAS RST VDD VSS}

    # pins on the lower edge, um, under the NMOS column; VSS lies between
    # the inputs, which the MDAC takes to its summing nodes
    variable pins {INN 22.0 VSS 24.0 INP 26.0 OUTP 30.0 OUTN 31.0 VBP 35.0 CMFB 36.0
                   IBIAS 40.0 CMC_OUT 43.0 CMC_IN 44.0 VDD 48.0 RST 52.0}
}

# ----------------------------------------------------------------------------
#  Blocks
# ----------------------------------------------------------------------------
# Column 0 holds the NMOS groups, column 1 the PMOS groups and column 2 the
# Miller capacitors.  Names follow the instances of design/yc_ota.spice.
# The signal-path groups sit at the foot of each column, next to the trunks,
# so that the X, R and output lines stay short.  The bias groups, whose nets
# carry no signal, are stacked above them.  Every routed net is shielded by
# VSS, because the lines of X1 and X2 and of the outputs otherwise couple by
# 50 to 80 fF across the two halves.

proc yc::ota::blocks {pair_l} {
    set single {fingers2 0}
    list \
        [list gain2   {yc_stack type nmos w 2.0 l 0.5 fingers1 12 fingers2 12 gates split cascode_w 5.0 cascode_l 0.3} {column 0} \
                      {G1 X1 G2 X2 C VCN2 S VSS D1 OUTP D2 OUTN B VSS}] \
        [list load1   {yc_stack type nmos w 3.2 l 0.5 fingers1 20 fingers2 20 gates common cascode_w 5.0 cascode_l 0.3} auto \
                      {G CMC_IN C VCN S VSS D1 X1 D2 X2 B VSS}] \
        [list null1   [list yc_stack type nmos w 2.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G VDD S X1 D1 R1 B VSS}] \
        [list null2   [list yc_stack type nmos w 2.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G VDD S X2 D1 R2 B VSS}] \
        [list reset   [list yc_stack type nmos w 2.0 l 0.3 fingers1 2 {*}$single] auto \
                      {G RST S X1 D1 X2 B VSS}] \
        [list cmload  {yc_stack type nmos w 3.0 l 0.5 fingers1 4 fingers2 4 gates split} auto \
                      {G1 CMC_OUT G2 CMD S VSS D1 CMC_OUT D2 CMD B VSS}] \
        [list rep     [list yc_stack type nmos w 2.0 l 0.5 fingers1 2 {*}$single] auto \
                      {G VREF S VSS D1 VREF B VSS}] \
        [list nref    [list yc_stack type nmos w 2.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G NB S VSS D1 NB B VSS}] \
        [list ncas    [list yc_stack type nmos w 2.0 l 0.5 fingers1 2 {*}$single] auto \
                      {G IBIAS S NB D1 IBIAS B VSS}] \
        [list nsinkt  [list yc_stack type nmos w 2.0 l 1.0 fingers1 2 {*}$single cascode_w 2.0 cascode_l 0.5] auto \
                      {G NB C IBIAS S VSS D1 VBT B VSS}] \
        [list nsinkp  [list yc_stack type nmos w 2.0 l 1.0 fingers1 2 {*}$single cascode_w 2.0 cascode_l 0.5] auto \
                      {G NB C IBIAS S VSS D1 VBP B VSS}] \
        [list vcpsnk  [list yc_stack type nmos w 2.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G NB S VSS D1 VCP B VSS}] \
        [list vcna    [list yc_stack type nmos w 5.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G VCN S VCNL D1 VCN B VSS}] \
        [list vcnb    [list yc_stack type nmos w 16.0 l 0.3 fingers1 2 {*}$single] auto \
                      {G VCNL S VSS D1 VCNL B VSS}] \
        [list vcn2a   [list yc_stack type nmos w 1.6 l 0.3 fingers1 2 {*}$single] auto \
                      {G VCN2 S VCNM D1 VCN2 B VSS}] \
        [list vcn2b   [list yc_stack type nmos w 1.6 l 0.3 fingers1 2 {*}$single] auto \
                      {G VCNM S VSS D1 VCNM B VSS}] \
        [list load2   {yc_stack type pmos w 4.5 l 0.5 fingers1 44 fingers2 44 gates common cascode_w 4.5 cascode_l 0.3} {column 1} \
                      {G CMFB C VCP S VDD D1 OUTP D2 OUTN B VDD}] \
        [list pair    [list yc_diffpair type pmos w 5.0 l $pair_l fingers 24 pattern abba] auto \
                      {G1 INP G2 INN D1 X1 D2 X2 S TAIL B VDD}] \
        [list cmpa    {yc_diffpair type pmos w 1.6 l 1.0 fingers 8 pattern abba} auto \
                      {G1 X1 G2 VREF D1 CMD D2 CMC_OUT S CMT B VDD}] \
        [list cmpb    {yc_diffpair type pmos w 1.6 l 1.0 fingers 8 pattern abba} auto \
                      {G1 X2 G2 VREF D1 CMD D2 CMC_OUT S CMT B VDD}] \
        [list tail    [list yc_stack type pmos w 8.0 l 1.0 fingers1 20 {*}$single] auto \
                      {G VBT S VDD D1 TAIL B VDD}] \
        [list biaspt  [list yc_stack type pmos w 8.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G VBT S VDD D1 VBT B VDD}] \
        [list biaspn  [list yc_stack type pmos w 8.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G VBT S VDD D1 VCN B VDD}] \
        [list biasp3  [list yc_stack type pmos w 8.0 l 1.0 fingers1 2 {*}$single] auto \
                      {G VBT S VDD D1 VCN2 B VDD}] \
        [list biasp2  {yc_stack type pmos w 8.0 l 1.0 fingers1 8 fingers2 4 gates common} auto \
                      {G VBT S VDD D1 VREF D2 CMT B VDD}] \
        [list vcp     [list yc_stack type pmos w 1.6 l 2.0 fingers1 2 {*}$single] auto \
                      {G VCP S VDD D1 VCP B VDD}] \
        [list repp    [list yc_stack type pmos w 4.15 l 0.5 fingers1 2 {*}$single] auto \
                      {G VBP S VDD D1 VBP B VDD}] \
        [list cc1     {yc_capunit w 15.0 l 15.0 shield VSS} {column 2} \
                      {TOP R1 BOT OUTP VSS VSS}] \
        [list cc2     {yc_capunit w 15.0 l 15.0 shield VSS} auto \
                      {TOP R2 BOT OUTN VSS VSS}]
}

# ----------------------------------------------------------------------------
#  Cell generator
# ----------------------------------------------------------------------------

proc yc_ota_shapes {args} {
    set params [yc::parse_args yc_ota {pair_l 0.5} $args]
    set pair_l [yc::check_length yc_ota pair_l [dict get $params pair_l] 0.3 10.0]
    yc_assemble_shapes blocks [yc::ota::blocks [expr {$pair_l / 1000.0}]] ports $yc::ota::ports shield VSS \
        pins $yc::ota::pins
}

proc yc_ota {args} {
    yc::paint_shapes [yc_ota_shapes {*}$args]
}
