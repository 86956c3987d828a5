* op-amp devices in a flat MDAC.  X5 and X6 have every terminal on a
* top-level net, X7 meets the cascode X8 on an unnamed net, X9 is a CMFB
* device of the size of X5 on other nets, X10 the dummies of every cell
* merged, and X11 a device of the size of X7 whose unnamed net meets no
* op-amp device.
.subckt yc_mdac3 VOUTP VCM PH1 VDD VSS
X1 xota.TAIL xota.VBT VDD VDD sg13_lv_pmos w=8u l=1u M=20 pre_layout=0
X2 xota.R1 VDD xota.X1 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
X3 xota.X2 VDD xota.R2 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
X4 xota.X1 PH1 xota.X2 VSS sg13_lv_nmos w=2u l=0.3u M=2 pre_layout=0
X5 CMC CMC VSS VSS sg13_lv_nmos w=3u l=0.5u M=4 pre_layout=0
X6 VDD VBP VBP VDD sg13_lv_pmos w=4.15u l=0.5u M=2 pre_layout=0
X7 a_32335_22601# CMC VSS VSS sg13_lv_nmos w=3.2u l=0.5u M=20 pre_layout=0
X8 xota.X1 xota.VCN a_32335_22601# VSS sg13_lv_nmos w=5u l=0.3u M=20 pre_layout=0
X9 VCM VCM VSS VSS sg13_lv_nmos w=3u l=0.5u M=4 pre_layout=0
X10 VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.3u M=212 pre_layout=0
X11 a_40210_1000# CMC VSS VSS sg13_lv_nmos w=3.2u l=0.5u M=20 pre_layout=0
X12 VCM VCM cap_cmim l=8u w=8u
.ends

.subckt yc_ota OUTP CMC_OUT CMC_IN VBP RST VDD VSS
X0 TAIL VBT VDD VDD sg13_lv_pmos w=8u l=1u M=20 pre_layout=0
X1 X1 VDD R1 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
X2 X2 VDD R2 VSS sg13_lv_nmos w=2u l=1u M=2 pre_layout=0
X3 X2 RST X1 VSS sg13_lv_nmos w=2u l=0.3u M=2 pre_layout=0
X4 VSS CMC_OUT CMC_OUT VSS sg13_lv_nmos w=3u l=0.5u M=4 pre_layout=0
X5 VDD VBP VBP VDD sg13_lv_pmos w=4.15u l=0.5u M=2 pre_layout=0
X6 a_6135_4126# CMC_IN VSS VSS sg13_lv_nmos w=3.2u l=0.5u M=20 pre_layout=0
X7 a_6135_4126# VCN X1 VSS sg13_lv_nmos w=5u l=0.3u M=20 pre_layout=0
X8 VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.3u M=10 pre_layout=0
X9 R1 OUTP cap_cmim l=15u w=15u
.ends
