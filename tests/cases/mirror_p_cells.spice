* yc_mirror_p with two fingers a side, four of them swapped
* ============================================================================
*  mirror_p_cells.spice  PMOS mirror fingers for the margin tests
* ============================================================================
.subckt yc_mirror_p IN OUT CASC S B
X1 xr IN S B sg13_lv_pmos w=2u l=1u
X2 S IN xr B sg13_lv_pmos w=2u l=1u
X3 xo IN S B sg13_lv_pmos w=2u l=1u
X4 S IN xo B sg13_lv_pmos w=2u l=1u
X5 IN CASC xr B sg13_lv_pmos w=2u l=0.5u
X6 xr CASC IN B sg13_lv_pmos w=2u l=0.5u
X7 OUT CASC xo B sg13_lv_pmos w=2u l=0.5u
X8 xo CASC OUT B sg13_lv_pmos w=2u l=0.5u
X9 S S S B sg13_lv_pmos w=2u l=1u
X10 xo xo xo B sg13_lv_pmos w=2u l=0.5u
.ends
