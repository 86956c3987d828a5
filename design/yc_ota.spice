* ============================================================================
*  yc_ota.spice  Two-stage fully differential op-amp of the MDAC
* ============================================================================
* One subcircuit per layout group.  Each device line is one finger size with
* m = fingers per side, as the generators draw them; dummies are left out.
* The comment above a group gives its primitive and parameters.

* yc_diffpair type pmos w 5.0 l 0.5 fingers 24
.subckt ota_pair G1 G2 D1 D2 S B
XA D1 G1 S B sg13_lv_pmos w=5.0u l=0.5u ng=1 m=24
XB D2 G2 S B sg13_lv_pmos w=5.0u l=0.5u ng=1 m=24
.ends

* yc_stack type pmos w 8.0 l 1.0 fingers1 20 fingers2 0
.subckt ota_tail G S D1 B
X1 D1 G S B sg13_lv_pmos w=8.0u l=1.0u ng=1 m=20
.ends

* yc_stack type nmos w 3.2 l 0.5 fingers1 20 fingers2 20 gates common cascode_w 5.0 cascode_l 0.3
.subckt ota_load1 G C S D1 D2 B
X1 X1 G S B sg13_lv_nmos w=3.2u l=0.5u ng=1 m=20
X2 X2 G S B sg13_lv_nmos w=3.2u l=0.5u ng=1 m=20
XC1 D1 C X1 B sg13_lv_nmos w=5.0u l=0.3u ng=1 m=20
XC2 D2 C X2 B sg13_lv_nmos w=5.0u l=0.3u ng=1 m=20
.ends

* yc_diffpair type pmos w 1.6 l 1.0 fingers 8
.subckt ota_cmpair G1 G2 D1 D2 S B
XA D1 G1 S B sg13_lv_pmos w=1.6u l=1.0u ng=1 m=8
XB D2 G2 S B sg13_lv_pmos w=1.6u l=1.0u ng=1 m=8
.ends

* yc_stack type nmos w 3.0 l 0.5 fingers1 4 fingers2 4 gates split
.subckt ota_cmload G1 G2 S D1 D2 B
X1 D1 G1 S B sg13_lv_nmos w=3.0u l=0.5u ng=1 m=4
X2 D2 G2 S B sg13_lv_nmos w=3.0u l=0.5u ng=1 m=4
.ends

* yc_stack type nmos w 2.0 l 0.5 fingers1 12 fingers2 12 gates split cascode_w 5.0 cascode_l 0.3
.subckt ota_gain2 G1 G2 C S D1 D2 B
X1 X1 G1 S B sg13_lv_nmos w=2.0u l=0.5u ng=1 m=12
X2 X2 G2 S B sg13_lv_nmos w=2.0u l=0.5u ng=1 m=12
XC1 D1 C X1 B sg13_lv_nmos w=5.0u l=0.3u ng=1 m=12
XC2 D2 C X2 B sg13_lv_nmos w=5.0u l=0.3u ng=1 m=12
.ends

* yc_stack type nmos w 2.0 l 0.5 fingers1 2 fingers2 0
.subckt ota_rep G S D1 B
X1 D1 G S B sg13_lv_nmos w=2.0u l=0.5u ng=1 m=2
.ends

* yc_stack type pmos w 4.5 l 0.5 fingers1 44 fingers2 44 gates common cascode_w 4.5 cascode_l 0.3
.subckt ota_load2 G C S D1 D2 B
X1 X1 G S B sg13_lv_pmos w=4.5u l=0.5u ng=1 m=44
X2 X2 G S B sg13_lv_pmos w=4.5u l=0.5u ng=1 m=44
XC1 D1 C X1 B sg13_lv_pmos w=4.5u l=0.3u ng=1 m=44
XC2 D2 C X2 B sg13_lv_pmos w=4.5u l=0.3u ng=1 m=44
.ends

* yc_stack type pmos w 4.15 l 0.5 fingers1 2 fingers2 0
.subckt ota_repp G S D1 B
X1 D1 G S B sg13_lv_pmos w=4.15u l=0.5u ng=1 m=2
.ends

* yc_stack type nmos w 2.0 l 0.3 fingers1 2 fingers2 0
.subckt ota_reset G S D1 B
X1 D1 G S B sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
.ends

* yc_stack type nmos w 2.0 l 1.0 fingers1 2 fingers2 0
.subckt ota_null G S D1 B
X1 D1 G S B sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
.ends

* yc_capunit w 15 l 15, one unit, shield on VSS
.subckt ota_cc TOP BOT SHIELD
XC1 TOP BOT cap_cmim w=15e-6 l=15e-6 m=1
.ends

* yc_stack type nmos w 2.0 l 1.0 fingers1 2 fingers2 0
.subckt ota_bias_nref G S D1 B
X1 D1 G S B sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
.ends

* yc_stack type nmos w 2.0 l 0.5 fingers1 2 fingers2 0
.subckt ota_bias_ncas G S D1 B
X1 D1 G S B sg13_lv_nmos w=2.0u l=0.5u ng=1 m=2
.ends

* yc_stack type nmos w 2.0 l 1.0 fingers1 2 fingers2 0 cascode_w 2.0 cascode_l 0.5
.subckt ota_bias_nsink G C S D1 B
X1 X1 G S B sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
XC1 D1 C X1 B sg13_lv_nmos w=2.0u l=0.5u ng=1 m=2
.ends

* yc_stack type nmos w 2.0 l 1.0 fingers1 2 fingers2 0
.subckt ota_bias_vcpsink G S D1 B
X1 D1 G S B sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
.ends

* yc_stack type pmos w 8.0 l 1.0 fingers1 8 fingers2 4 gates common
.subckt ota_bias_p2 G S D1 D2 B
X1 D1 G S B sg13_lv_pmos w=8.0u l=1.0u ng=1 m=8
X2 D2 G S B sg13_lv_pmos w=8.0u l=1.0u ng=1 m=4
.ends

* yc_stack type pmos w 8.0 l 1.0 fingers1 2 fingers2 0
.subckt ota_bias_p G S D1 B
X1 D1 G S B sg13_lv_pmos w=8.0u l=1.0u ng=1 m=2
.ends

* yc_stack type nmos w 5.0 l 1.0 fingers1 2 fingers2 0
.subckt ota_vcna G S D1 B
X1 D1 G S B sg13_lv_nmos w=5.0u l=1.0u ng=1 m=2
.ends

* yc_stack type nmos w 16.0 l 0.3 fingers1 2 fingers2 0
.subckt ota_vcnb G S D1 B
X1 D1 G S B sg13_lv_nmos w=16.0u l=0.3u ng=1 m=2
.ends

* yc_stack type nmos w 1.6 l 0.3 fingers1 2 fingers2 0
.subckt ota_vcn2 G S D1 B
X1 D1 G S B sg13_lv_nmos w=1.6u l=0.3u ng=1 m=2
.ends

* yc_stack type pmos w 1.6 l 2.0 fingers1 2 fingers2 0
.subckt ota_vcp G S D1 B
X1 D1 G S B sg13_lv_pmos w=1.6u l=2.0u ng=1 m=2
.ends

.subckt yc_ota INP INN OUTP OUTN CMFB CMC_OUT CMC_IN VBP IBIAS RST VDD VSS
* bias
Xnref   NB NB VSS VSS ota_bias_nref
Xncas   IBIAS NB IBIAS VSS ota_bias_ncas
Xnsinkt NB IBIAS VSS VBT VSS ota_bias_nsink
Xnsinkp NB IBIAS VSS VBP VSS ota_bias_nsink
Xvcpsnk NB VSS VCP VSS ota_bias_vcpsink
Xbiaspt VBT VDD VBT VDD ota_bias_p
Xbiaspn VBT VDD VCN VDD ota_bias_p
Xbiasp3 VBT VDD VCN2 VDD ota_bias_p
Xbiasp2 VBT VDD VREF CMT VDD ota_bias_p2
Xvcna   VCN VCNL VCN VSS ota_vcna
Xvcnb   VCNL VSS VCNL VSS ota_vcnb
Xvcn2a  VCN2 VCNM VCN2 VSS ota_vcn2
Xvcn2b  VCNM VSS VCNM VSS ota_vcn2
Xvcp    VCP VDD VCP VDD ota_vcp
Xrep    VREF VSS VREF VSS ota_rep
Xrepp   VBP VDD VBP VDD ota_repp
* first stage
Xtail   VBT VDD TAIL VDD ota_tail
Xpair   INP INN X1 X2 TAIL VDD ota_pair
Xload1  CMC_IN VCN VSS X1 X2 VSS ota_load1
* RST joins the first-stage outputs while the outputs are held, so that no
* residue is carried into the next amplify phase
Xreset  RST X1 X2 VSS ota_reset
* first-stage common-mode loop
Xcmpa   X1 VREF CMD CMC_OUT CMT VDD ota_cmpair
Xcmpb   X2 VREF CMD CMC_OUT CMT VDD ota_cmpair
Xcmload CMC_OUT CMD VSS CMC_OUT CMD VSS ota_cmload
* second stage
Xgain2  X1 X2 VCN2 VSS OUTP OUTN VSS ota_gain2
Xload2  CMFB VCP VDD OUTP OUTN VDD ota_load2
* compensation
Xnull1  VDD X1 R1 VSS ota_null
Xnull2  VDD X2 R2 VSS ota_null
Xcc1    R1 OUTP VSS ota_cc
Xcc2    R2 OUTN VSS ota_cc
.ends

