# ============================================================================
#  yc_asm_mix.tcl  Build of the three-column assembly of every generator
# ============================================================================

source [file join [file dirname [info script]] build.tcl]

# A wiring exercise with the signoff cells' sizes, not a circuit
set blocks {
    {load    {yc_stack type nmos w 2.0 l 1.0 fingers1 8 fingers2 8 gates common cascode_w 2.0 cascode_l 0.5}
             {column 0} {G VBN C VCN S VSS D1 O1N D2 O1P B VSS}}
    {decapn  {yc_guardring kind ptap net VSS units 4 cap_w 2.0 cap_l 2.0}
             auto       {C VBN VSS VSS}}
    {bias    {yc_mirror type nmos w 2.0 l 1.0 cascode_w 2.0 cascode_l 0.5 reference 2 ratio 5}
             auto       {IN IBIAS OUT VBP CASC VCN S VSS B VSS}}
    {pair    {yc_diffpair type pmos w 4.5 l 0.5 fingers 16 pattern abba}
             {column 1} {G1 INP G2 INN D1 O1N D2 O1P S TAIL B VDD}}
    {tail    {yc_stack type pmos w 4.0 l 1.0 fingers1 8 fingers2 0}
             auto       {G VBP S VDD D1 TAIL B VDD}}
    {out     {yc_stack type pmos w 2.0 l 0.5 fingers1 4 fingers2 12 gates split cascode_w 2.0 cascode_l 0.3}
             auto       {G1 VBP G2 VCMFB C VCP S VDD D1 VBP D2 OUTP B VDD}}
    {ccp     {yc_capunit w 8.0 l 8.0 shield VCM}
             {column 2} {TOP OUTP BOT O1N VCM VSS}}
    {ccn     {yc_capunit w 8.0 l 8.0 shield VCM}
             auto       {TOP OUTN BOT O1P VCM VSS}}
    {decapp  {yc_guardring kind ntap net VDD units 4 cap_w 2.0 cap_l 2.0}
             auto       {C VCP VDD VDD}}
}
set ports {INP INN OUTP OUTN VBN VCN VCP VBP VCMFB IBIAS VDD VSS}
yc_build yc_asm_mix yc_assemble {{ptap VSS 3} {ntap VDD 4}} blocks $blocks ports $ports
quit -noprompt
