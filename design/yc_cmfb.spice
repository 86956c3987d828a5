* ============================================================================
*  yc_cmfb.spice  Switched-capacitor CMFB of the op-amp
* ============================================================================
* One subcircuit per layout group.  Capacitor groups are yc_capunit cells
* with the shield on VSS, as in yc_ota.spice.  The switches are the drawn
* yc_switch_cm, whose netlist is in yc_switch.spice.

* ----------------------------------------------------------------------------
*  Capacitors
* ----------------------------------------------------------------------------

* yc_capunit w 5 l 5, one unit, shield on VSS
.subckt cmfb_c1 TOP BOT SHIELD
XC1 TOP BOT cap_cmim w=5e-6 l=5e-6 m=1
.ends

* yc_capunit w 5 l 5, four units, shield on VSS
.subckt cmfb_c2 TOP BOT SHIELD
XC1 TOP BOT cap_cmim w=5e-6 l=5e-6 m=1
XC2 TOP BOT cap_cmim w=5e-6 l=5e-6 m=1
XC3 TOP BOT cap_cmim w=5e-6 l=5e-6 m=1
XC4 TOP BOT cap_cmim w=5e-6 l=5e-6 m=1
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
