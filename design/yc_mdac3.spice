* ============================================================================
*  yc_mdac3.spice  Fully differential 3-bit MDAC stage
* ============================================================================
* Every instance is a library cell.  The P top plates are the op-amp's INN and
* the N top plates its INP, so Cf of the P side closes the loop from OUTP.
* PH1 resets the op-amp's first stage while its outputs are held at VCM.
* Units 9 and 10 of each side are Cf.  AGG, the array's aggressor channel,
* carries PH2.

.subckt yc_mdac3 VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PH1 PH1E PH2
+ D1 D2 D3 D4 D5 D6 D7 D8 CAL VDD VSS

* ----------------------------------------------------------------------------
*  Array, op-amp and CMFB
* ----------------------------------------------------------------------------

Xarray   SUMP SUMP SUMP SUMP SUMP SUMP SUMP SUMP SUMP SUMP
+        SUMN SUMN SUMN SUMN SUMN SUMN SUMN SUMN SUMN SUMN
+        BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 CFP CFP
+        BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 CFN CFN
+        VCM PH2 yc_caparray
Xota     SUMN SUMP VOUTP VOUTN CMFB CMC CMC VBP IBIAS PH1 VDD VSS yc_ota
Xcmfb    VOUTP VOUTN VCM VBP CMFB PH1 PH2 VDD VSS yc_cmfb

* ----------------------------------------------------------------------------
*  Feedback, reset and top-plate switches
* ----------------------------------------------------------------------------
* Cf returns to the output in PH2 and to VCM in PH1, the outputs are held at
* VCM in PH1, and PH1E opens the top plates before PH1 ends.

Xcfp     CFP      VOUTP    PH2      VDD VSS yc_switch_tg
Xcrp     CFP      VCM      PH1      VDD VSS yc_switch_n
Xorp     VOUTP    VCM      PH1      VDD VSS yc_switch_n
Xtopp    SUMP     VCMI     PH1E     VDD VSS yc_switch_ntop
Xcfn     CFN      VOUTN    PH2      VDD VSS yc_switch_tg
Xcrn     CFN      VCM      PH1      VDD VSS yc_switch_n
Xorn     VOUTN    VCM      PH1      VDD VSS yc_switch_n
Xtopn    SUMN     VCMI     PH1E     VDD VSS yc_switch_ntop

* ----------------------------------------------------------------------------
*  Code gates
* ----------------------------------------------------------------------------
* Each side has its own gates.  SMP = PH1 and not CAL closes the input
* switches, AMPB = not (PH2 or (PH1 and CAL)) gates the code, and for unit k
* HI = D and not AMPB, LO = not D and not AMPB.  HI takes the P side to
* VREFP and the N side to VREFN.

* P side
XgPcal   CAL      CALBP    VDD VSS yc_gate_inv
XgPph1   PH1      PH1BP    VDD VSS yc_gate_inv
XgPsmp   PH1BP    CAL      SMPP     VDD VSS yc_gate_nor2
XgPpc    PH1BP    CALBP    PCP      VDD VSS yc_gate_nor2
XgPamp   PH2      PCP      AMPBP    VDD VSS yc_gate_nor2
XgP1i    D1       DBP1     VDD VSS yc_gate_inv
XgP1h    DBP1     AMPBP    HIP1     VDD VSS yc_gate_nor2
XgP1l    D1       AMPBP    LOP1     VDD VSS yc_gate_nor2
XgP2i    D2       DBP2     VDD VSS yc_gate_inv
XgP2h    DBP2     AMPBP    HIP2     VDD VSS yc_gate_nor2
XgP2l    D2       AMPBP    LOP2     VDD VSS yc_gate_nor2
XgP3i    D3       DBP3     VDD VSS yc_gate_inv
XgP3h    DBP3     AMPBP    HIP3     VDD VSS yc_gate_nor2
XgP3l    D3       AMPBP    LOP3     VDD VSS yc_gate_nor2
XgP4i    D4       DBP4     VDD VSS yc_gate_inv
XgP4h    DBP4     AMPBP    HIP4     VDD VSS yc_gate_nor2
XgP4l    D4       AMPBP    LOP4     VDD VSS yc_gate_nor2
XgP5i    D5       DBP5     VDD VSS yc_gate_inv
XgP5h    DBP5     AMPBP    HIP5     VDD VSS yc_gate_nor2
XgP5l    D5       AMPBP    LOP5     VDD VSS yc_gate_nor2
XgP6i    D6       DBP6     VDD VSS yc_gate_inv
XgP6h    DBP6     AMPBP    HIP6     VDD VSS yc_gate_nor2
XgP6l    D6       AMPBP    LOP6     VDD VSS yc_gate_nor2
XgP7i    D7       DBP7     VDD VSS yc_gate_inv
XgP7h    DBP7     AMPBP    HIP7     VDD VSS yc_gate_nor2
XgP7l    D7       AMPBP    LOP7     VDD VSS yc_gate_nor2
XgP8i    D8       DBP8     VDD VSS yc_gate_inv
XgP8h    DBP8     AMPBP    HIP8     VDD VSS yc_gate_nor2
XgP8l    D8       AMPBP    LOP8     VDD VSS yc_gate_nor2
* N side
XgNcal   CAL      CALBN    VDD VSS yc_gate_inv
XgNph1   PH1      PH1BN    VDD VSS yc_gate_inv
XgNsmp   PH1BN    CAL      SMPN     VDD VSS yc_gate_nor2
XgNpc    PH1BN    CALBN    PCN      VDD VSS yc_gate_nor2
XgNamp   PH2      PCN      AMPBN    VDD VSS yc_gate_nor2
XgN1i    D1       DBN1     VDD VSS yc_gate_inv
XgN1h    DBN1     AMPBN    HIN1     VDD VSS yc_gate_nor2
XgN1l    D1       AMPBN    LON1     VDD VSS yc_gate_nor2
XgN2i    D2       DBN2     VDD VSS yc_gate_inv
XgN2h    DBN2     AMPBN    HIN2     VDD VSS yc_gate_nor2
XgN2l    D2       AMPBN    LON2     VDD VSS yc_gate_nor2
XgN3i    D3       DBN3     VDD VSS yc_gate_inv
XgN3h    DBN3     AMPBN    HIN3     VDD VSS yc_gate_nor2
XgN3l    D3       AMPBN    LON3     VDD VSS yc_gate_nor2
XgN4i    D4       DBN4     VDD VSS yc_gate_inv
XgN4h    DBN4     AMPBN    HIN4     VDD VSS yc_gate_nor2
XgN4l    D4       AMPBN    LON4     VDD VSS yc_gate_nor2
XgN5i    D5       DBN5     VDD VSS yc_gate_inv
XgN5h    DBN5     AMPBN    HIN5     VDD VSS yc_gate_nor2
XgN5l    D5       AMPBN    LON5     VDD VSS yc_gate_nor2
XgN6i    D6       DBN6     VDD VSS yc_gate_inv
XgN6h    DBN6     AMPBN    HIN6     VDD VSS yc_gate_nor2
XgN6l    D6       AMPBN    LON6     VDD VSS yc_gate_nor2
XgN7i    D7       DBN7     VDD VSS yc_gate_inv
XgN7h    DBN7     AMPBN    HIN7     VDD VSS yc_gate_nor2
XgN7l    D7       AMPBN    LON7     VDD VSS yc_gate_nor2
XgN8i    D8       DBN8     VDD VSS yc_gate_inv
XgN8h    DBN8     AMPBN    HIN8     VDD VSS yc_gate_nor2
XgN8l    D8       AMPBN    LON8     VDD VSS yc_gate_nor2

* ----------------------------------------------------------------------------
*  Bottom-plate switches
* ----------------------------------------------------------------------------

* P side
XsP1i    BP1      VINP     SMPP     VDD VSS yc_switch_tg
XsP1p    BP1      VREFP    HIP1     VDD VSS yc_switch_p
XsP1n    BP1      VREFN    LOP1     VDD VSS yc_switch_n
XsP2i    BP2      VINP     SMPP     VDD VSS yc_switch_tg
XsP2p    BP2      VREFP    HIP2     VDD VSS yc_switch_p
XsP2n    BP2      VREFN    LOP2     VDD VSS yc_switch_n
XsP3i    BP3      VINP     SMPP     VDD VSS yc_switch_tg
XsP3p    BP3      VREFP    HIP3     VDD VSS yc_switch_p
XsP3n    BP3      VREFN    LOP3     VDD VSS yc_switch_n
XsP4i    BP4      VINP     SMPP     VDD VSS yc_switch_tg
XsP4p    BP4      VREFP    HIP4     VDD VSS yc_switch_p
XsP4n    BP4      VREFN    LOP4     VDD VSS yc_switch_n
XsP5i    BP5      VINP     SMPP     VDD VSS yc_switch_tg
XsP5p    BP5      VREFP    HIP5     VDD VSS yc_switch_p
XsP5n    BP5      VREFN    LOP5     VDD VSS yc_switch_n
XsP6i    BP6      VINP     SMPP     VDD VSS yc_switch_tg
XsP6p    BP6      VREFP    HIP6     VDD VSS yc_switch_p
XsP6n    BP6      VREFN    LOP6     VDD VSS yc_switch_n
XsP7i    BP7      VINP     SMPP     VDD VSS yc_switch_tg
XsP7p    BP7      VREFP    HIP7     VDD VSS yc_switch_p
XsP7n    BP7      VREFN    LOP7     VDD VSS yc_switch_n
XsP8i    BP8      VINP     SMPP     VDD VSS yc_switch_tg
XsP8p    BP8      VREFP    HIP8     VDD VSS yc_switch_p
XsP8n    BP8      VREFN    LOP8     VDD VSS yc_switch_n
* N side
XsN1i    BN1      VINN     SMPN     VDD VSS yc_switch_tg
XsN1p    BN1      VREFP    LON1     VDD VSS yc_switch_p
XsN1n    BN1      VREFN    HIN1     VDD VSS yc_switch_n
XsN2i    BN2      VINN     SMPN     VDD VSS yc_switch_tg
XsN2p    BN2      VREFP    LON2     VDD VSS yc_switch_p
XsN2n    BN2      VREFN    HIN2     VDD VSS yc_switch_n
XsN3i    BN3      VINN     SMPN     VDD VSS yc_switch_tg
XsN3p    BN3      VREFP    LON3     VDD VSS yc_switch_p
XsN3n    BN3      VREFN    HIN3     VDD VSS yc_switch_n
XsN4i    BN4      VINN     SMPN     VDD VSS yc_switch_tg
XsN4p    BN4      VREFP    LON4     VDD VSS yc_switch_p
XsN4n    BN4      VREFN    HIN4     VDD VSS yc_switch_n
XsN5i    BN5      VINN     SMPN     VDD VSS yc_switch_tg
XsN5p    BN5      VREFP    LON5     VDD VSS yc_switch_p
XsN5n    BN5      VREFN    HIN5     VDD VSS yc_switch_n
XsN6i    BN6      VINN     SMPN     VDD VSS yc_switch_tg
XsN6p    BN6      VREFP    LON6     VDD VSS yc_switch_p
XsN6n    BN6      VREFN    HIN6     VDD VSS yc_switch_n
XsN7i    BN7      VINN     SMPN     VDD VSS yc_switch_tg
XsN7p    BN7      VREFP    LON7     VDD VSS yc_switch_p
XsN7n    BN7      VREFN    HIN7     VDD VSS yc_switch_n
XsN8i    BN8      VINN     SMPN     VDD VSS yc_switch_tg
XsN8p    BN8      VREFP    LON8     VDD VSS yc_switch_p
XsN8n    BN8      VREFN    HIN8     VDD VSS yc_switch_n

.ends
