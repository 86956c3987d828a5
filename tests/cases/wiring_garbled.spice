* wiring test: a capacitor line without a value
.subckt yc_cell TOP_A VCM
C1 TOP_A VCM
.ends
