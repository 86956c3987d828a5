* wiring test: an MDAC net of two pieces and a cap between them
.subckt yc_mdac3 SUMP VCM
C1 SUMP VCM 10f
C2 SUMP VSS 2.5f $ **FLOATING
C3 xarray.VCM VSS 1f
.ends
