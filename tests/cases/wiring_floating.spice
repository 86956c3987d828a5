* wiring test: a metal piece that only capacitors touch
.subckt yc_mdac3 SUMN VSS
+ VCM
X1 SUMN VSS VSS VSS sg13_lv_nmos w=1u l=1u
C1 m4_31340_9904# SUMN 0.57f
C2 m4_31340_9904# VSS 0.96f
C3 SUMN VCM 1f
C4 VCM VSS 2f
.ends
