=============================
yc_ota two-stage op-amp
=============================

1 Design
========

``yc_ota`` is the fully differential two-stage amplifier of the MDAC. Its source is the SPICE netlist ``design/yc_ota.spice``, one subcircuit per primitive group, and ``scripts/spice_xschem.tcl`` writes the xschem views ``xschem/yc_ota.sch`` and ``xschem/ota_*.sch`` from it (``make views``). The layout is built by ``lib/yc_ota.tcl`` from the same groups with the block assembler.

A PMOS input pair with one PMOS tail drives cascoded NMOS loads. The second stage is a cascoded NMOS common source on each side with cascoded PMOS loads, whose common gate is the CMFB port. Each output is compensated to its own first-stage node by a 15 um x 15 um MIM unit in series with a triode NMOS whose gate is at VDD.

A continuous loop holds the first-stage common mode. Two PMOS pairs share one tail (CMT) and compare X1 and X2 against VREF, the gate voltage of a diode-connected replica of the second-stage NMOS at one sixth of its width. The VREF devices drain into an NMOS diode at CMC_OUT, which mirrors into the first-stage loads at CMC_IN. A rise of the first-stage common mode moves tail current to the VREF side, raises CMC_OUT and the load gates, and pulls X1 and X2 down, so the loop is negative. CMC_OUT and CMC_IN are joined outside the cell. The diode is drawn at 3.0 um per finger against 3.2 um in the loads, which sets the first-stage common mode within 4 mV of VREF at every corner (section 4).

An NMOS of 2 x 2 um at 0.3 um (``ota_reset``) joins X1 and X2 while RST is high. In the MDAC RST is PH1, so the first stage leaves each sampling phase balanced. Without it the Miller capacitors keep the previous residue on X1 and X2 through PH1, and the input pair's gate-drain capacitance carries that memory into the summing nodes: on the extracted MDAC the residue of a +0.125 V input came out 3 % high at tt, and a -0.5 V step that followed a +0.5 V step ended 20 mV short. With the reset the same runs gave 0.4990 V and -0.4983 V against 0.5 V.

Every bias comes from IBIAS. The 10 uA enters a stack of two NMOS diodes, so the pin sits at the cascode gate voltage of a cascoded NMOS mirror, which needs no start-up device. Its outputs set the PMOS bias VBT, from which the tail, the CM-loop tail, the VREF replica and the cascode-bias branches are mirrored, and feed the PMOS replica diode at VBP. The cascode gates come from diode branches at 10 uA: VCN (first-stage loads) from two stacked NMOS diodes of unequal density, VCN2 (second-stage NMOS cascodes) from two stacked equal diodes, and VCP from one long PMOS diode. VBP is the PMOS load gate voltage at the design current, the reference that the switched-capacitor CMFB samples in PH1. The replica diode works at a larger Vds than the cascoded loads, so it is drawn narrower than the loads (4.5 um per finger). At 3.94 um VBP lay within 7 mV of the gate voltage the loads need (the servo and VBP rows of section 4.1), but in the MDAC the output common mode then settled 8 mV above VCM at tt and 13 mV above at ss_hot. At 4.15 um it settles 1.5 mV above at tt and 5.2 mV above at ss_hot (``doc/mdac.rst`` section 5).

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
RST        input      joins X1 and X2 while high (PH1 in the MDAC), low in the AC benches
VDD, VSS   supply     1.2 V and ground
=========  =========  =============================================================

2 Groups
========

Each group is one subcircuit of ``design/yc_ota.spice`` and one primitive instance of the layout. The table gives w per finger and l in um and the fingers per side. Every NMOS body is on VSS and every PMOS body on VDD. ``yc_stack`` needs a multiple of four fingers when both sides are equal, so the groups were drawn at that count with the total width of the first sizing.

=================  ===========  ===================================================  ===============
Group              Primitive    Parameters                                           W/L per side
=================  ===========  ===================================================  ===============
ota_pair           yc_diffpair  pmos, w 5.0, l 0.5, fingers 24                       120 / 0.5
ota_tail           yc_stack     pmos, w 8.0, l 1.0, fingers1 20                      160 / 1.0
ota_load1          yc_stack     nmos, w 3.2, l 0.5, fingers 20 + 20, gates common,   64 / 0.5,
                                cascode_w 5.0, cascode_l 0.3                         100 / 0.3
ota_cmpair (x2)    yc_diffpair  pmos, w 1.6, l 1.0, fingers 8                        12.8 / 1.0
ota_cmload         yc_stack     nmos, w 3.0, l 0.5, fingers 4 + 4, gates split       12 / 0.5
ota_gain2          yc_stack     nmos, w 2.0, l 0.5, fingers 12 + 12, gates split,    24 / 0.5,
                                cascode_w 5.0, cascode_l 0.3                         60 / 0.3
ota_load2          yc_stack     pmos, w 4.5, l 0.5, fingers 44 + 44, gates common,   198 / 0.5,
                                cascode_w 4.5, cascode_l 0.3                         198 / 0.3
ota_null (x2)      yc_stack     nmos, w 2.0, l 1.0, fingers1 2                       4 / 1.0
ota_reset          yc_stack     nmos, w 2.0, l 0.3, fingers1 2                       4 / 0.3
ota_cc (x2)        yc_capunit   w 15, l 15, shield VSS                               340 fF typical
ota_rep            yc_stack     nmos, w 2.0, l 0.5, fingers1 2                       4 / 0.5
ota_repp           yc_stack     pmos, w 4.15, l 0.5, fingers1 2                      8.30 / 0.5
ota_bias_nref      yc_stack     nmos, w 2.0, l 1.0, fingers1 2                       4 / 1.0
ota_bias_ncas      yc_stack     nmos, w 2.0, l 0.5, fingers1 2                       4 / 0.5
ota_bias_nsink     yc_stack     nmos, w 2.0, l 1.0, fingers1 2, cascode_w 2.0,       4 / 1.0,
(x2)                            cascode_l 0.5                                        4 / 0.5
ota_bias_vcpsink   yc_stack     nmos, w 2.0, l 1.0, fingers1 2                       4 / 1.0
ota_bias_p (x3)    yc_stack     pmos, w 8.0, l 1.0, fingers1 2                       16 / 1.0
ota_bias_p2        yc_stack     pmos, w 8.0, l 1.0, fingers 8 + 4, gates common      64, 32 / 1.0
ota_vcna           yc_stack     nmos, w 5.0, l 1.0, fingers1 2                       10 / 1.0
ota_vcnb           yc_stack     nmos, w 16.0, l 0.3, fingers1 2                      32 / 0.3
ota_vcn2 (x2)      yc_stack     nmos, w 1.6, l 0.3, fingers1 2                       3.2 / 0.3
ota_vcp            yc_stack     pmos, w 1.6, l 2.0, fingers1 2                       3.2 / 2.0
=================  ===========  ===================================================  ===============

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
ota_reset          G RST, S X1, D1 X2
ota_cc             TOP R1 (R2), BOT OUTP (OUTN), shield VSS
ota_rep            G and D1 VREF, S VSS
ota_repp           G and D1 VBP, S VDD
ota_bias_nref      G and D1 NB, S VSS
ota_bias_ncas      G and D1 IBIAS, S NB
ota_bias_nsink     G NB, C IBIAS, S VSS, D1 VBT (first) or VBP (second)
ota_bias_vcpsink   G NB, S VSS, D1 VCP
ota_bias_p         G VBT, S VDD, D1 VBT, VCN or VCN2
ota_bias_p2        G VBT, S VDD, D1 VREF, D2 CMT
ota_vcna           G and D1 VCN, S VCNL
ota_vcnb           G and D1 VCNL, S VSS
ota_vcn2           upper G and D1 VCN2, S VCNM; lower G and D1 VCNM, S VSS
ota_vcp            G and D1 VCP, S VDD
=================  ========================================================================

3 Layout
========

``yc_assemble`` places the groups in three columns: NMOS, PMOS and the two Miller capacitors. The signal-path groups (gain2, load1, the nulling devices and cmload, then load2, the pair and the CM pairs) sit at the foot of their columns next to the trunks, and the bias groups are stacked above them. Routing runs on Metal4 jogs and Metal5 channel lines, with a VSS line on each side of every channel line and trunk (``shield VSS``). Every group has its own guard ring, which the build script declares as 15 p-tap rings on VSS and 11 n-tap rings on VDD, and ``checks/rings.tcl`` finds them. Every inner net carries a label. The cell covers 35,674 um2 in the signoff area figure.

The coupling between the signal nets, summed over the C cards of the extracted netlist, is given below for the unshielded first layout and for the shielded layout, both with the second stage at 8 + 8 and 28 + 28 fingers.

===============  ==============  ==============
Net pair         unshielded      shielded
===============  ==============  ==============
OUTP, OUTN       78.1 fF         3.6 fF
X1, X2           71.7 fF         18.5 fF
OUTP, X2         57.5 fF         below 0.1 fF
R1, R2           52.9 fF         below 0.1 fF
CMD, X1          51.8 fF         1.4 fF
===============  ==============  ==============

About 11 fF of the X1 to X2 coupling that remains lies inside the input pair, whose interleaved drains carry both nets, and most of the rest is between the parallel Metal4 jogs of the two nets. The cross-side pair OUTP and X2 is a positive Miller path, and in the unshielded layout it took the beta-loop phase margin at ff_cold to 50.7 degrees (section 4.3).

4 Results
=========

4.1 Extracted op-amp
--------------------

The ota bench (``bench/ota.sp``, post step ``bench/ota_post.tcl``) runs on the extracted cell. Each output feeds the opposite input through 1 GH and a VCMI - VCM source, so the input common mode is VCMI (0.40 V). The AC drive comes through 1 F. CMC_OUT is joined to CMC_IN, and a servo of ideal bench elements trims CMFB from VBP until the output common mode is VCM. The gain is read at 1 Hz with 0.4 pF on each output, the unity-gain frequency and phase margin with 0.6 pF. The post step fails the run when the input, first-stage or output common mode is more than 10 mV from its target (VCMI, VREF and VCM), and prints the least Vds - Vdsat over every device but the dummies, the nulling devices at R1 and R2 and the reset switch, whose gate RST is held low (``gate:RST`` on the post step's command line). The figures below come from ``signoff run signoff/mdac.toml`` in the CI run of commit d229097 on a clean clone, on the layout described in section 3 with the second stage at 12 + 12 and 44 + 44 fingers, the pins and the reset switch.

=============================  ==============  ==============  ==============
Figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
gain_db (row limit 66 dB)      85.8            81.5            88.1
unity-gain frequency, 0.6 pF   253.2 MHz       214.7 MHz       286.9 MHz
phase margin at unity gain     16.8 deg        14.4 deg        13.2 deg
supply current, IBIAS removed  668.7 uA        661.6 uA        675.8 uA
least Vds - Vdsat              85.5 mV         56.9 mV         79.0 mV
device                         gain2 cascode   vcnb diode      load2 lower
input common mode              0.4000 V        0.4000 V        0.4000 V
first-stage common mode        0.4553 V        0.4802 V        0.4246 V
VREF                           0.4580 V        0.4838 V        0.4274 V
output common mode             0.6000 V        0.6000 V        0.6000 V
CMFB from the servo            0.7309 V        0.7396 V        0.7536 V
VBP, replica at 4.15 um         0.7324 V        0.7378 V        0.7568 V
=============================  ==============  ==============  ==============

The amplifier is compensated for beta = 0.17, so it is not stable as a unity-gain buffer, and the unity-gain phase margin is printed for characterisation only.

The gain at tt is held in ``make test`` (``ota-bench-hand-gain``) against a hand figure from the same extracted operating point: gm of the pair over its gds plus the cascoded load conductance gds gds_c / (gm_c + gmb_c), times gm of the second stage over its two cascoded conductances. The run recorded before the second stage was widened gave 37.17 dB and 47.79 dB, 84.96 dB in all, against 85.72 dB from the bench. ``ota-bench-vcmi`` runs the bench with VCMI 0.2 V high and requires the post step to void the run on the input common mode.

4.2 Hand figures
----------------

The hand figures below are formed from the gm, gds and gmb that the ota bench prints for every extracted finger in the same signoff run, summed over each group. The first-stage output conductance go1 is the pair's gds plus gds gds_c / (gm_c + gmb_c) of the cascoded loads, and go2 is the sum of the two cascoded conductances of the second stage. Cc is 1.5 fF/um2 x 225 um2 + 0.04 fF/um x 60 um, 340 fF at tt, scaled by the MIM corner, and the loop figure is beta gm1 / (2 pi Cc) with beta = 0.17.

=======  ========  ========  ========  ========  ========  ========  ========  ========  ==========
Corner   gm1, uS   go1, uS   A1, dB    gm2, uS   go2, uS   A2, dB    A, dB     bench     beta f_u
=======  ========  ========  ========  ========  ========  ========  ========  ========  ==========
tt       950       13.17     37.2      2301      9.33      47.8      85.0      85.8      75.6 MHz
ss_hot   769       12.42     35.8      1743      10.19     44.7      80.5      81.5      55.6 MHz
ff_cold  1137      14.71     37.8      2793      9.12      49.7      87.5      88.1      100.6 MHz
=======  ========  ========  ========  ========  ========  ========  ========  ========  ==========

The hand gain lies 0.6 to 1.0 dB under the bench. The beta-loop crossover of section 4.3 is about two thirds of the hand figure at every corner. In that deck the op-amp's own input capacitance adds to the 190 fF of Cp, which lowers beta.

4.3 Beta loop with the extracted netlist
----------------------------------------

The schematic-level design deck ``design/ota_design.sp`` closes a beta = 0.17 loop around ideal capacitors (Cs 856 fF, Cf 214 fF, Cp 190 fF on each summing node, 0.4 pF on each output) and reads the loop with a break at the far end of Cf. It also reads the first-stage common-mode loop with a series voltage probe between CMC_OUT and CMC_IN. Its fields ``@KIT@``, ``@MOS@``, ``@CAP@``, ``@TEMP@`` and ``@NETLIST@`` are filled for each corner, and ``@NETLIST@`` named the extracted netlist of the shielded layout with the second stage at 8 + 8 and 28 + 28 fingers for the figures below. The deck is a design record, run by hand and not by signoff or CI. The specification's loop rows are measured by the loop bench, which is not built yet.

=============================  ==============  ==============  ==============
Figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
gain_db                        85.7            81.4            88.0
beta-loop crossover            48.2 MHz        37.1 MHz        60.7 MHz
beta-loop phase margin         65.8 deg        71.3 deg        60.2 deg
CM1 loop phase margin          74.6 deg        80.2 deg        70.0 deg
=============================  ==============  ==============  ==============

The ss_hot crossover met the 36 MHz of the design point with 3 % to spare, and ff_cold held 60 degrees with 0.2 degrees to spare. With the schematic netlist the same deck gave 49.4, 37.5 and 62.9 MHz and 71.3, 76.3 and 66.2 degrees. With the switches, the CMFB cell and the array in place, the loop bench found 51.9 deg at ff_cold, and the second stage was widened to 1.5 times for the figures of ``doc/loop.rst``.

4.4 Gain over the output range
------------------------------

The stage's 1.0 Vpp range puts each output 0.25 V from VCM, at 0.35 V and 0.85 V. There both second-stage cascodes leave saturation, and the gain falls by 15 dB. The figures below come from ``signoff sim`` runs of a copy of ``bench/ota.sp`` on commit 701893c, in which the two feedback sources carry -0.25 V and +0.25 V in addition, so that the outputs settle 0.5 V apart (VOUTP high, and the mirror case for VOUTN). The copy is not part of the configuration.

=============================  ==============  ==============  ==============
Figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
gain_db at the centre          85.8            81.5            88.1
gain_db, outputs 0.5 V apart   70.5            66.0            73.0
least margin there             -135.4 mV       -158.1 mV       -109.4 mV
device                         gain2 cascode   gain2 cascode   gain2 cascode
=============================  ==============  ==============  ==============

At tt and ss_hot both signs give the same figures to 0.1 dB. The centre figures are those of section 4.1.

Two redesigns were drawn for the range and not landed. Both put a PMOS cascode on a narrower input pair (1.6 um x 24 fingers), with its gate a PMOS diode below the tail node and each cascode in its own well on its source, NMOS loads at 2 um with 1 um cascodes, and a plain common-source second stage with PMOS loads of 4.5 um / 0.5 um x 44. They are kept on the branch ``ota_range``, whose commit messages give every run.

The first had its second-stage NMOS at 5 um / 2 um x 12. It held every device saturated with 49.8 to 52.0 mV at the centre and gave 79.9, 76.8 and 81.9 dB at tt, ss_hot and ff_cold, but the first-stage nodes carry the large second-stage gates, and one bias trim earlier the loop bench gave 53.0 deg at tt and 49.4 deg at ss_hot against the 55 deg row. The full-scale step settled in 52.5 ns at tt and 88.7 ns at ss_hot.

The second had its second-stage NMOS at 3.5 um / 1 um x 12 and a 20 uA bleed into the first-stage common-mode diode, which lifted that loop from 30 deg to 65 to 69 deg. It gave 79.1, 76.0 and 81.2 dB, loop margins of 64.1, 57.8 and 60.7 deg, and the residue row over the extended range at tt (0.501 mV) and ff_cold (0.508 mV). At ss_hot the full-scale step rings near 45 MHz and settles in 61.6 ns, so the residue read 48 ns into PH2 is 4.59 mV off, and the output common mode lies 10 to 11 mV low. The output common-mode loop has only 4 to 6 dB of gain at DC, because the Miller capacitance of the load gates bounds the divider of the switched-capacitor CMFB near (C1 + C2 + Cgd) / Cgd once the output is not cascoded. Two variants of it, one with the CMFB moved onto the first-stage common-mode reference and one with a second stage 1.33 times wider, left the ss_hot step at 62 to 65 ns. The cause of the ss_hot tail was not found.

5 Faults
========

The fault ``input_l_halved`` (``tests/faults/input_l_halved.patch``) draws and netlists the input pair at 0.25 um. The extracted op-amp then gives 82.5 dB at tt, 78.5 dB at ss_hot and 84.7 dB at ff_cold in ``signoff run``, so the gain row still holds and the fault survives. The shorter pair costs about 3 dB at each corner. The fault stays in the configuration and in ``signoff/pending`` with these figures, and the design is not weakened to catch it.

6 Open items
============

The following was not run for this cell.

- Slew, noise, PSRR and Monte Carlo.
- Supply variation of the bias branches, which belongs to the crossing study.
