* yc_mirror_n with a different size in every role
* ============================================================================
*  mirror_schematic.spice  Schematic mirror netlist for the size reader
* ============================================================================
.subckt yc_mirror_n IN OUT CASC S B
*.PININFO IN:B OUT:B CASC:B S:B B:B
XR XR IN S B sg13_lv_nmos w=2u l=1u ng=1 m=4
XO XO IN S B sg13_lv_nmos w=3u l=1.5u ng=2 m=20
XCR IN CASC XR B sg13_lv_nmos w=2u l=0.5u ng=1 m=6
XCO OUT CASC XO B sg13_lv_nmos
+ w=2.5u l=0.45u ng=1 m=10
XDM S S S B sg13_lv_nmos w=2u l=1u ng=1 m=2
XDC XO XO XO B sg13_lv_nmos w=2u l=0.5u ng=1 m=2
.ends
