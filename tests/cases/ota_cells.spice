* ota_cells.spice  Small stand-in for the extracted op-amp netlist
.subckt yc_ota INP INN OUTP OUTN CMFB CMC_OUT CMC_IN VBP IBIAS RST VDD VSS
X1 O1P INP TAIL VDD sg13_lv_pmos w=72u l=0.5u ng=16 m=1
X2 O1N INN TAIL VDD sg13_lv_pmos w=72u l=0.5u ng=16 m=1
X3 TAIL VBT VDD VDD sg13_lv_pmos w=64u l=1u ng=8 m=1
X4 OUTP O1P VSS VSS sg13_lv_nmos w=24u l=0.5u ng=16 m=1
X5 ZP VDD O1P VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
X8 ZN VDD O1N VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
X9 O1P RST O1N VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
X6 TAIL TAIL TAIL VDD sg13_lv_pmos w=4.5u l=0.5u ng=1 m=1
X7 OUTP
+ ZP VSS cap_cmim w=18.2u l=18.2u m=1
C1 O1P VSS 1.2e-15
.ends
