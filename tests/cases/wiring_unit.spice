* wiring test: a value with an unknown unit
.subckt yc_cell TOP_A VCM
C1 TOP_A VCM 3q
.ends
