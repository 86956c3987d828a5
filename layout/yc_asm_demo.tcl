# ============================================================================
#  yc_asm_demo.tcl  Build of the assembly demonstrator
# ============================================================================

source [file join [file dirname [info script]] build.tcl]

# NMOS mirror into a PMOS load, with one unit capacitor on OUT
set blocks {
    {mirror {yc_mirror type nmos w 2.0 l 1.0 cascode_w 2.0 cascode_l 0.5 reference 2 ratio 5}
            auto       {IN IN OUT OUT CASC CASC S VSS B VSS}}
    {cap    {yc_capunit w 8.0 l 8.0 shield VCM}
            auto       {TOP OUT BOT VSS VCM VSS}}
    {load   {yc_stack type pmos w 4.0 l 1.0 fingers1 8 fingers2 0}
            {column 1} {G VBP S VDD D1 OUT B VDD}}
}
yc_build yc_asm_demo yc_assemble {{ptap VSS 1} {ntap VDD 1}} blocks $blocks ports {IN CASC VBP OUT VDD VSS}
quit -noprompt
