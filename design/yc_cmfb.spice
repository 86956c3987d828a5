* ============================================================================
*  yc_cmfb.spice  Switched-capacitor CMFB of the op-amp
* ============================================================================
* One subcircuit per layout group.  Capacitor groups are yc_capunit cells
* with the shield on VSS, as in yc_ota.spice.

* ----------------------------------------------------------------------------
*  Stand-in for the drawn yc_switch_cm
* ----------------------------------------------------------------------------
* Schematic stand-in only: a CMOS transmission gate with its own ENB
* inverter.  Delete it once the drawn cell's netlist is included.

.subckt yc_switch_cm A B EN VDD VSS
XIN  ENB EN  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP  ENB EN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN   A   EN  B   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP   A   ENB B   VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends

* ----------------------------------------------------------------------------
*  Capacitors
* ----------------------------------------------------------------------------

* yc_capunit w 5 l 5, one unit, shield on VSS
.subckt cmfb_c1 TOP BOT SHIELD
XC1 TOP BOT cap_cmim w=5e-6 l=5e-6 m=1
.ends

* yc_capunit w 5 l 5, four units, shield on VSS
.subckt cmfb_c2 TOP BOT SHIELD
XC1 TOP BOT cap_cmim w=5e-6 l=5e-6 m=4
.ends

* ----------------------------------------------------------------------------
*  Cell
* ----------------------------------------------------------------------------
* C2 holds VCM - VBP after PH1 and shares it with C1 in PH2.  The top plates
* face CMFB, the high-impedance side.

.subckt yc_cmfb OUTP OUTN VCM VBP CMFB PH1 PH2 VDD VSS
* sense
Xc1p   CMFB   OUTP   VSS cmfb_c1
Xc1n   CMFB   OUTN   VSS cmfb_c1
* refresh, P side
Xc2p   GATEP  SENSEP VSS cmfb_c2
Xs1p   SENSEP VCM    PH1 VDD VSS yc_switch_cm
Xs2p   GATEP  VBP    PH1 VDD VSS yc_switch_cm
Xs3p   SENSEP OUTP   PH2 VDD VSS yc_switch_cm
Xs4p   GATEP  CMFB   PH2 VDD VSS yc_switch_cm
* refresh, N side
Xc2n   GATEN  SENSEN VSS cmfb_c2
Xs1n   SENSEN VCM    PH1 VDD VSS yc_switch_cm
Xs2n   GATEN  VBP    PH1 VDD VSS yc_switch_cm
Xs3n   SENSEN OUTN   PH2 VDD VSS yc_switch_cm
Xs4n   GATEN  CMFB   PH2 VDD VSS yc_switch_cm
.ends
