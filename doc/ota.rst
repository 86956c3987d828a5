=============================
yc_ota two-stage op-amp
=============================

1 Design
========

``yc_ota`` is the fully differential two-stage amplifier of the MDAC, given at schematic level in ``design/yc_ota.spice``. A PMOS input pair with one PMOS tail drives cascoded NMOS loads. The second stage is a cascoded NMOS common source on each side with cascoded PMOS loads, whose common gate is the CMFB port. Each output is compensated to its own first-stage node by a MIM unit in series with a triode NMOS whose gate is at VDD.

A continuous loop holds the first-stage common mode. Two PMOS pairs share one tail and compare X1 and X2 against VREF, which is the gate voltage of a diode-connected replica of the second-stage NMOS at one fifth of its width. The VREF devices drain into an NMOS diode at CMC_OUT, which is the same device as the first-stage loads at one fifth of their fingers. A rise of the first-stage common mode moves tail current to the VREF side, raises CMC_OUT and the load gates, and pulls X1 and X2 down, so the loop is negative. CMC_OUT and CMC_IN are joined outside the cell.

Every bias comes from IBIAS. The 10 uA enters a stack of two NMOS diodes, so the pin sits at the cascode gate voltage of a classic cascoded NMOS mirror, and that mirror needs no start-up device. Its outputs set the PMOS bias VBT, from which the tail, the CM-loop tail, the VREF replica and the cascode-bias branches are mirrored, and feed the PMOS replica diode at VBP. The cascode gates come from diode branches at 10 uA: VCN (first-stage loads) from two stacked NMOS diodes of unequal density, VCN2 (second-stage NMOS cascodes) from two stacked equal diodes near their zero temperature coefficient, and VCP from one long PMOS diode.

The ports are listed below.

=========  =========  =============================================================
Port       Direction  Description
=========  =========  =============================================================
INP, INN   input      inputs, INP raises OUTP
OUTP,OUTN  output     outputs, common mode 0.60 V
CMFB       input      gate of the second-stage PMOS loads
CMC_OUT    output     output of the first-stage common-mode amplifier
CMC_IN     input      gate of the first-stage NMOS loads
VBP        output     PMOS load gate voltage at the design current, diode replica
IBIAS      input      10 uA into the pin
VDD, VSS   supply     1.2 V and ground
=========  =========  =============================================================

2 Groups
========

Each group is one subcircuit of ``design/yc_ota.spice`` and one primitive instance. The table gives the parameters with w per finger, l in um and fingers per side, the total W/L per side, and the drain current per side at tt from the schematic-level design deck ``design/ota_design.sp`` at tt (its ``@KIT@``, ``@MOS@``, ``@CAP@``, ``@TEMP@`` and ``@NETLIST@`` fields filled for the corner). All NMOS bodies are on VSS and all PMOS bodies on VDD.

=================  ===========  ===================================================  ===============  ==========
Group              Primitive    Parameters                                           W/L per side     ID at tt
=================  ===========  ===================================================  ===============  ==========
ota_pair           yc_diffpair  pmos, w 5.0, l 0.5, fingers 24                       120 / 0.5        49.3 uA
ota_tail           yc_stack     pmos, w 8.0, l 1.0, fingers1 20, fingers2 0          160 / 1.0        98.5 uA
ota_load1          yc_stack     nmos, w 6.4, l 0.5, fingers 10 + 10, gates common,   64 / 0.5,        49.3 uA
                                cascode_w 6.4, cascode_l 0.3                         64 / 0.3
ota_cmpair (x2)    yc_diffpair  pmos, w 1.6, l 1.0, fingers 8                        12.8 / 1.0       4.6, 5.2 uA
ota_cmload         yc_stack     nmos, w 6.4, l 0.5, fingers 2 + 2, gates split       12.8 / 0.5       10.4, 9.1 uA
ota_gain2          yc_stack     nmos, w 1.6, l 0.5, fingers 10 + 10, gates split,    16 / 0.5,        158.7 uA
                                cascode_w 4.0, cascode_l 0.3                         40 / 0.3
ota_load2          yc_stack     pmos, w 4.2, l 0.5, fingers 30 + 30, gates common,   126 / 0.5,       158.7 uA
                                cascode_w 4.2, cascode_l 0.3                         126 / 0.3
ota_null (x2)      yc_stack     nmos, w 2.0, l 1.0, fingers1 2, fingers2 0           4 / 1.0          triode
ota_cc (x2)        yc_capunit   w 15, l 15, one unit                                 340 fF typical
ota_rep            yc_stack     nmos, w 1.6, l 0.5, fingers1 2, fingers2 0           3.2 / 0.5        30.7 uA
ota_repp           yc_stack     pmos, w 4.2, l 0.5, fingers1 2, fingers2 0           8.4 / 0.5        10.0 uA
ota_bias_nref      yc_stack     nmos, w 2.0, l 1.0, fingers1 2, fingers2 0           4 / 1.0          10.0 uA
ota_bias_ncas      yc_stack     nmos, w 2.0, l 0.5, fingers1 2, fingers2 0           4 / 0.5          10.0 uA
ota_bias_nsink     yc_stack     nmos, w 2.0, l 1.0, fingers 2 + 2, gates common,     4 / 1.0,         10.0 uA
                                cascode_w 2.0, cascode_l 0.5                         4 / 0.5
ota_bias_vcpsink   yc_stack     nmos, w 2.0, l 1.0, fingers1 2, fingers2 0           4 / 1.0          10.5 uA
ota_bias_p         yc_stack     pmos, w 8.0, l 1.0, fingers 2 + 2, gates common      16 / 1.0         10.0 uA
ota_bias_p2        yc_stack     pmos, w 8.0, l 1.0, fingers 6 + 4, gates common      48, 32 / 1.0     30.7, 19.5 uA
ota_bias_p3        yc_stack     pmos, w 8.0, l 1.0, fingers1 2, fingers2 0           16 / 1.0         9.9 uA
ota_vcna           yc_stack     nmos, w 5.0, l 1.0, fingers1 2, fingers2 0           10 / 1.0         10.2 uA
ota_vcnb           yc_stack     nmos, w 16.0, l 0.3, fingers1 2, fingers2 0          32 / 0.3         10.2 uA
ota_vcn2 (x2)      yc_stack     nmos, w 1.6, l 0.3, fingers1 2, fingers2 0           3.2 / 0.3        9.9 uA
ota_vcp            yc_stack     pmos, w 1.6, l 2.0, fingers1 2, fingers2 0           3.2 / 2.0        10.5 uA
=================  ===========  ===================================================  ===============  ==========

The connections of each group are given below. D1 is tied to G outside the primitive wherever a group is a diode.

=================  ========================================================================
Group              Connections
=================  ========================================================================
ota_pair           G1 INP, G2 INN, D1 X1, D2 X2, S TAIL
ota_tail           G VBT, S VDD, D1 TAIL
ota_load1          G CMC_IN, C VCN, S VSS, D1 X1, D2 X2
ota_cmpair         first G1 X1, second G1 X2; both G2 VREF, D1 CMD, D2 CMC_OUT, S CMT
ota_cmload         G1 and D1 CMC_OUT, G2 and D2 CMD, S VSS
ota_gain2          G1 X1, G2 X2, C VCN2, S VSS, D1 OUTP, D2 OUTN
ota_load2          G CMFB, C VCP, S VDD, D1 OUTP, D2 OUTN
ota_null           G VDD, S X1 (X2), D1 R1 (R2)
ota_cc             TOP R1 (R2), BOT OUTP (OUTN), shield VSS
ota_rep            G and D1 VREF, S VSS
ota_repp           G and D1 VBP, S VDD
ota_bias_nref      G and D1 NB, S VSS
ota_bias_ncas      G and D1 IBIAS, S NB
ota_bias_nsink     G NB, C IBIAS, S VSS, D1 VBT, D2 VBP
ota_bias_vcpsink   G NB, S VSS, D1 VCP
ota_bias_p         G VBT, S VDD, D1 VBT, D2 VCN
ota_bias_p2        G VBT, S VDD, D1 VREF, D2 CMT
ota_bias_p3        G VBT, S VDD, D1 VCN2
ota_vcna           G and D1 VCN, S VCNL
ota_vcnb           G and D1 VCNL, S VSS
ota_vcn2           upper G and D1 VCN2, S VCNM; lower G and D1 VCNM, S VSS
ota_vcp            G and D1 VCP, S VDD
=================  ========================================================================

3 Hand figures
==============

The device figures below are the simulator's gm and gds at each corner from the design bench. The first-stage output conductance is gds1 + gds_load gds_casc / gm_casc, and the second stage's is the sum of the two cascoded conductances. The loop figure is beta gm1 / (2 pi Cc) with beta = 0.17 and Cc = 1.5 fF/um2 x 225 um2 + 0.04 fF/um x 60 um, scaled by the MIM corner.

=======  ========  ========  ========  ========  ========  ========  ========  ==========
Corner   gm1, uS   go1, uS   A1, dB    gm5, uS   go2, uS   A2, dB    Cc, fF    beta f_u
=======  ========  ========  ========  ========  ========  ========  ========  ==========
tt       950       13.63     36.9      1563      7.20      46.7      340       75.6 MHz
ss_hot   768       13.00     35.4      1180      7.89      43.5      374       55.6 MHz
ff_cold  1136      15.15     37.5      1896      7.05      48.6      306       100.5 MHz
=======  ========  ========  ========  ========  ========  ========  ========  ==========

The hand gain (83.6, 78.9 and 86.1 dB) lies 2 to 2.4 dB under the simulated gain, because body effect in the cascodes is left out. The nulling device has an on-resistance of 1.6 kohm at tt (2.9 kohm at ss_hot, 0.95 kohm at ff_cold) against 1/gm5 of 0.64, 0.85 and 0.53 kohm, so the Miller zero is in the left half plane at 490 MHz, 210 MHz and 1.2 GHz, each at least three times the loop crossover. The simulated crossover is about two thirds of the hand figure at every corner. The loop bench adds the input pair's own gate capacitance to the 190 fF of Cp, which lowers beta, and the second pole takes the rest.

4 Results
=========

The figures below come from the same design deck at each corner. The deck: DC feedback through 1 GH and a VCMI - VCM source from each output to the opposite input, AC through 1 F, an ideal common-mode servo on CMFB (gain 1e4, clamped to the rails), CMC_OUT tied to CMC_IN through 0 V, and 10 uA into IBIAS. The gain is read at 1 Hz with 0.4 pF per output, f_u and the phase margin with 0.6 pF. The beta loop is broken at the far end of Cf (214 fF), with Cs 856 fF and Cp 190 fF on each summing node and Cf in series with Cs + Cp in place of the feedback on each output, beside 0.4 pF. The first-stage common-mode loop is read with a series voltage probe between CMC_OUT and CMC_IN. The least margin is Vds - Vdsat (PSP ``vds`` and ``vdss``) over every device except the two triode nulling devices.

=============================  ==============  ==============  ==============
Figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
gain_db                        85.6            81.3            87.9
f_u with 0.6 pF                261 MHz         224 MHz         303 MHz
phase margin with 0.6 pF       17.1 deg        20.2 deg        8.6 deg
beta-loop crossover            49.8 MHz        37.8 MHz        63.5 MHz
beta-loop phase margin         72.9 deg        78.1 deg        67.7 deg
CM1 loop DC gain, sign         37.4 dB, neg.   36.5 dB, neg.   36.6 dB, neg.
CM1 loop crossover, margin     46 MHz, 84 deg  36 MHz, 90 deg  57 MHz, 79 deg
supply current, IBIAS removed  517 uA          510 uA          522 uA
least Vds - Vdsat              81.3 mV         56.9 mV         72.4 mV
device                         load2 x2        vcnb (diode)    load2 x2
least of loads and cascodes    81.3 mV load2   58.5 mV load1   72.4 mV load2
input common mode              0.4001 V        0.4001 V        0.4001 V
first-stage common mode        0.462 V         0.488 V         0.430 V
VREF                           0.454 V         0.479 V         0.424 V
output common mode             0.6001 V        0.6001 V        0.6001 V
CMFB from the servo            0.725 V         0.733 V         0.748 V
VBP                            0.733 V         0.739 V         0.757 V
=============================  ==============  ==============  ==============

Every target of the design point is met at schematic level: 78 dB of gain, 36 MHz of beta-loop crossover at ss_hot, 60 degrees of loop margin, 50 mV of drain-source margin and about 0.5 mA. Two figures are close. The ss_hot crossover is 5 % over its target, and the first-stage load margin at ss_hot is 8.5 mV over its limit. Layout capacitance on X1, X2 and the outputs will lower the crossover, so Cc or the first-stage current may have to move after extraction.

The phase margin in unity feedback with 0.6 pF is 9 to 20 degrees. The amplifier is compensated for beta = 0.17 and is not stable as a unity-gain buffer.

VBP lies 6 to 9 mV above the CMFB voltage that the servo settles at. The replicas are simple diodes, because a cascoded diode at VREF or VBP has no room for both devices at ss_hot, so the replicas work at a larger Vds than the stages they copy. The second stage therefore runs at 155 to 161 uA a side rather than 150 uA, and the first-stage common mode sits 6 to 9 mV above VREF.

5 Layout
========

The layout is built by ``yc_assemble`` from the groups above in three columns: NMOS, PMOS and the two Miller capacitors. The signal-path groups (gain2, load1, the nulling devices and cmload, then load2, the pair and the CM pairs) sit at the foot of their columns next to the trunks, and the bias groups are stacked above them. All routing is shielded by VSS, so every channel line and trunk has a VSS line on each side. The cell measures 169.7 um by 180.3 um (30597 um2 in the signoff area figure).

The coupling between the signal nets, summed over the C cards of the extracted netlist (``signoff extract signoff/mdac.toml yc_ota``), is given below against the unshielded layout with the bias groups at the foot of the columns.

===============  ==============  ==============
Net pair         unshielded      shielded
===============  ==============  ==============
OUTP, OUTN       78.1 fF         3.6 fF
X1, X2           71.7 fF         18.5 fF
OUTP, X2         57.5 fF         below 0.1 fF
R1, R2           52.9 fF         below 0.1 fF
CMD, X1          51.8 fF         1.4 fF
===============  ==============  ==============

About 11 fF of the X1 to X2 coupling that remains lies inside the input pair, whose interleaved drains carry both nets (a Magic extraction of the pair block alone), and most of the rest is between the parallel Metal4 jogs of the two nets. The figures below come from the design deck with ``@NETLIST@`` set to that extracted netlist.

=============================  ==============  ==============  ==============
Figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
gain_db                        85.7            81.4            88.0
beta-loop crossover            48.2 MHz        37.1 MHz        60.7 MHz
beta-loop phase margin         65.8 deg        71.3 deg        60.2 deg
CM1 loop phase margin          74.6 deg        80.2 deg        70.0 deg
=============================  ==============  ==============  ==============

6 Open items
============

The following was not done at this stage.

- No extraction, layout or xschem schematic.
- The common-mode loop is probed with a series voltage source only. Its load side is the large gate capacitance of the loads, so the figure needs a Tian or Middlebrook probe to be exact.
- No output swing, slew, noise, PSRR or Monte Carlo run. The gain at +/-0.25 V of output swing was not measured.
- The bias branches were checked at the three corners only, not over supply.
