On-resistance of the switch cells from their schematics, ss at 125 C
* ============================================================================
*  switch_ron.sp  On-resistance of the switch cells at ss, 125 C
* ============================================================================

* Run from the project root after make netlist:  ngspice -b bench/switch_ron.sp
* Every switch is closed (EN at VDD) with A on the swept input and B 5 mV
* below it, so Ron = 5 mV / I(A).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include build/netlist/yc_switch_tg.spice
.include build/netlist/yc_switch_n.spice
.include build/netlist/yc_switch_ntop.spice
.include build/netlist/yc_switch_p.spice
.include build/netlist/yc_switch_cm.spice
.temp 125

Vdd    vdd   0     dc 1.2
Vin    in    0     dc 0.6
Vstep  in    low   dc 5m

Vtg    in    a_tg   dc 0
Vn     in    a_n    dc 0
Vntop  in    a_ntop dc 0
Vp     in    a_p    dc 0
Vcm    in    a_cm   dc 0

Xtg    a_tg   low vdd vdd 0 yc_switch_tg
Xn     a_n    low vdd vdd 0 yc_switch_n
Xntop  a_ntop low vdd vdd 0 yc_switch_ntop
Xp     a_p    low vdd vdd 0 yc_switch_p
Xcm    a_cm   low vdd vdd 0 yc_switch_cm

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads = 1
dc vin 0.35 0.85 0.025
let ron_tg = 5m / i(vtg)
let ron_n = 5m / i(vn)
let ron_ntop = 5m / i(vntop)
let ron_p = 5m / i(vp)
let ron_cm = 5m / i(vcm)
print v(in) ron_tg ron_n ron_ntop ron_p ron_cm
.endc
.end
