* wiring test: the cell side of the same net
.subckt yc_cell TOP_A TOP_B VCM
C1 TOP_A VCM 3f
C2 TOP_B VCM 4000a
C3 TOP_A TOP_B 7f
.ends
