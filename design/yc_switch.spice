* ============================================================================
*  yc_switch.spice  Switch and gate cells of the MDAC
* ============================================================================
* One subcircuit per concrete cell.  Each device line is one finger size with
* m = fingers, as the generators draw them, and the dummy pair at the ends of
* each row is listed with every terminal on its outer net.  Drivers are drawn
* at 0.3 um.

* yc_switch kind tg wn 3.0 fingers_n 4 wp 4.0 fingers_p 8 driver_wn 2.0 driver_wp 4.0
.subckt yc_switch_tg A B EN VDD VSS
XN   B   EN  A   VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 m=4
XP   B   ENB A   VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=8
XDN  ENB EN  VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDP  ENB EN  VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XNX  A   A   A   VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 m=2
XPX  A   A   A   VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XDNX VSS VSS VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDPX VDD VDD VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
.ends

* yc_switch kind n wn 2.0 fingers_n 4 driver_wn 2.0 driver_wp 4.0
.subckt yc_switch_n A B EN VDD VSS
XN   B     ENBUF A   VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=4
XDN1 ENB   EN    VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDP1 ENB   EN    VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XDN2 ENBUF ENB   VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDP2 ENBUF ENB   VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XNX  A     A     A   VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDNX VSS   VSS   VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=4
XDPX VDD   VDD   VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=4
.ends

* yc_switch kind n wn 2.5 fingers_n 2 driver_wn 2.0 driver_wp 4.0
.subckt yc_switch_ntop A B EN VDD VSS
XN   B     ENBUF A   VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=2
XDN1 ENB   EN    VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDP1 ENB   EN    VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XDN2 ENBUF ENB   VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDP2 ENBUF ENB   VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XNX  A     A     A   VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=2
XDNX VSS   VSS   VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=4
XDPX VDD   VDD   VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=4
.ends

* yc_switch kind p wp 4.0 fingers_p 8 driver_wn 2.0 driver_wp 4.0
.subckt yc_switch_p A B EN VDD VSS
XP   B   ENB A   VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=8
XDN  ENB EN  VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDP  ENB EN  VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XPX  A   A   A   VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XDNX VSS VSS VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDPX VDD VDD VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
.ends

* yc_switch kind tg wn 2.0 fingers_n 2 wp 2.0 fingers_p 2 driver_wn 2.0 driver_wp 4.0
.subckt yc_switch_cm A B EN VDD VSS
XN   B   EN  A   VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XP   B   ENB A   VDD sg13_lv_pmos w=2.0u l=0.3u ng=1 m=2
XDN  ENB EN  VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDP  ENB EN  VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XNX  A   A   A   VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XPX  A   A   A   VDD sg13_lv_pmos w=2.0u l=0.3u ng=1 m=2
XDNX VSS VSS VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XDPX VDD VDD VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
.ends

* yc_gate function inv wn 2.0 wp 4.0 fingers 2
.subckt yc_gate_inv A Y VDD VSS
XN   Y   A   VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XP   Y   A   VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
XNX  VSS VSS VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XPX  VDD VDD VDD VDD sg13_lv_pmos w=4.0u l=0.3u ng=1 m=2
.ends

* yc_gate function nand2 wn 3.0 wp 3.0 fingers 2
.subckt yc_gate_nand2 A B Y VDD VSS
XNA  X   A   VSS VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 m=2
XNB  Y   B   X   VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 m=2
XPA  Y   A   VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1 m=2
XPB  Y   B   VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1 m=2
XNAX VSS VSS VSS VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 m=2
XNBX Y   Y   Y   VSS sg13_lv_nmos w=3.0u l=0.3u ng=1 m=2
XPX  VDD VDD VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1 m=4
.ends

* yc_gate function nor2 wn 2.0 wp 6.0 fingers 2
.subckt yc_gate_nor2 A B Y VDD VSS
XNA  Y   A   VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XNB  Y   B   VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=2
XPA  X   A   VDD VDD sg13_lv_pmos w=6.0u l=0.3u ng=1 m=2
XPB  Y   B   X   VDD sg13_lv_pmos w=6.0u l=0.3u ng=1 m=2
XNX  VSS VSS VSS VSS sg13_lv_nmos w=2.0u l=0.3u ng=1 m=4
XPAX VDD VDD VDD VDD sg13_lv_pmos w=6.0u l=0.3u ng=1 m=2
XPBX Y   Y   Y   VDD sg13_lv_pmos w=6.0u l=0.3u ng=1 m=2
.ends
