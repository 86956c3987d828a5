* margin test: a tail, a cascode, two nulling devices, a dummy, a bank
* device and the reset switch, with the op-amp they are matched against
.subckt yc_mdac3 VINP VOUTP PH1 VDD VSS
X1 xota.TAIL xota.VBT VDD VDD sg13_lv_pmos w=8u l=1u M=20 pre_layout=0
X2 VOUTP xota.VCN2 xota.N1 VSS sg13_lv_nmos w=5u l=0.3u M=12 pre_layout=0
X3 xota.X1 VDD xota.R1 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
X4 xota.CMT xota.CMT xota.CMT VDD sg13_lv_pmos w=1.6u l=1u M=8 pre_layout=0
X5 BP1 xbank_p.SMP VINP VSS sg13_lv_nmos w=3u l=0.3u M=4 pre_layout=0
X6 xota.X1 PH1 xota.X2 VSS sg13_lv_nmos w=2u l=0.3u M=2 pre_layout=0
X7 xota.R2 VDD xota.X2 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
C1 VOUTP VSS 1f
.ends

.subckt yc_ota OUTP RST VDD VSS
X0 TAIL VBT VDD VDD sg13_lv_pmos w=8u l=1u M=20 pre_layout=0
X1 N1 VCN2 OUTP VSS sg13_lv_nmos w=5u l=0.3u M=12 pre_layout=0
X2 X1 VDD R1 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
X3 CMT CMT CMT VDD sg13_lv_pmos w=1.6u l=1u M=8 pre_layout=0
X4 X2 RST X1 VSS sg13_lv_nmos w=2u l=0.3u M=2 pre_layout=0
X5 X2 VDD R2 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
.ends
