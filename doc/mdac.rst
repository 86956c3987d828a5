=================================
yc_mdac3 MDAC stage
=================================

1 Design
========

``yc_mdac3`` is the fully differential 3-bit unit-capacitor MDAC with a gain of 4. Its source is the netlist ``design/yc_mdac3.spice``, and ``scripts/spice_xschem.tcl`` writes ``xschem/yc_mdac3.sch`` and its symbol from it (``make views``). Every instance is a library cell: ``yc_caparray``, ``yc_ota``, ``yc_cmfb``, ``yc_switch_tg``, ``yc_switch_p``, ``yc_switch_n``, ``yc_switch_ntop``, ``yc_gate_inv`` and ``yc_gate_nor2``.

The P top plates form the summing node SUMP, which is INN of the op-amp, and the N top plates form SUMN, which is INP. Units 9 and 10 of each side are Cf. In PH1 every bottom plate follows its input through a transmission gate, the top plates are held at VCMI through ``yc_switch_ntop`` until PH1E falls, Cf returns to VCM and the op-amp outputs are held at VCM. PH1 also drives the op-amp's RST, which joins its first-stage outputs, so that each amplify phase starts from the same state. In PH2 Cf closes the loop through a transmission gate, and each sampling unit's bottom plate goes to VREFP or VREFN. AGG, the aggressor channel of the array, carries PH2.

Each side has its own code gates. The control of a bottom plate is listed below, for unit k of the P side. The N side swaps VREFP and VREFN.

==========================  ===============================================
Bottom plate connects to    Enable
==========================  ===============================================
VINP                        SMP = PH1 and not CAL
VREFP                       HI = D_k and (PH2 or (PH1 and CAL))
VREFN                       LO = not D_k and (PH2 or (PH1 and CAL))
==========================  ===============================================

Two inverters and three NOR2 gates of each side form SMP and AMPB = not (PH2 or (PH1 and CAL)), and for each unit an inverter and two NOR2 gates form HI = NOR(not D_k, AMPB) and LO = NOR(D_k, AMPB).

The ports are listed below.

=============  =========  ==============================================================
Port           Direction  Description
=============  =========  ==============================================================
VINP, VINN     input      differential input, 1.0 Vpp differential, common mode 0.6 V
VOUTP, VOUTN   output     residue, common mode VCM
VREFP, VREFN   input      0.85 V and 0.35 V
VCM            input      output common mode and shield net, 0.6 V
VCMI           input      summing-node level in PH1, 0.40 V
IBIAS          input      10 uA into the pin
PH1, PH1E      input      sampling phase, and its early copy that opens the top plates
PH2            input      amplify phase
D1 to D8       input      thermometer code
CAL            input      calibration mode, the code on the bottom plates in PH1 as well
VDD, VSS       supply     1.2 V and ground
=============  =========  ==============================================================

2 Layout
========

``lib/yc_mdac3.tcl`` builds the stage in one Magic top cell. The array, the op-amp and the CMFB are the library cells, placed from their own builds. The two switch banks are subcells drawn by ``lib/yc_bank.tcl``: each holds one column per sampling unit with its three switches and three gates, a feedback column with the Cf and output switches and the shared gates, and a column with the top-plate switch. Every switch and gate row is drawn at the size of its library cell, and every column has one NMOS and one PMOS block, each in its own guard ring. ``layout/yc_mdac3.tcl`` declares 38 p-tap rings on VSS and 33 n-tap rings on VDD, and the ring check finds them.

The top plates and the bottom plates of the array both leave through its long edges, so the switch banks stand along those edges. The P bank, the op-amp and the CMFB form one row above the array and the N bank, drawn as the mirror image of the P bank, stands below it. Each bottom plate runs straight up or down on Metal3 to its bank. The op-amp is one cell and cannot stand at both edges, so it sits just right of the array, where the two summing nodes reach it over nearly equal lengths (48.0 fF and 52.3 fF of wiring, section 3).

Each summing node runs along its edge of the array on Metal5, 0.21 um wide, over a Metal4 floor on VCM and between two Metal5 guard lines on VCM about 1 um away. Each top plate climbs from its Metal3 exit to the bus through a hole in the floor. The floor abuts the array's own Metal4 wall and is tied to the VCM line of the left bundle, so the array's shield is on VCM. The pins that reach a summing node from the row above (the top-plate switch and INN) come down on Metal3 under a Metal4 strip on VCM, and SUMN reaches INP the same way. No other wire then runs beside or across a summing node without shield between, except that each top plate's exit climbs its last 1.5 um beside its own bottom-plate exit, 0.7 um away, as it runs inside the array. Between the summing zone and each row, a channel holds one Metal5 track per net, joined to the pins above on Metal4 and to the lines from below on Metal3. The nets that both banks use run down the left side of the array on Metal3, under both floors, and the PH2 line among them drives AGG.

The op-amp and the CMFB bring their ports to pins on their lower edge. ``yc_assemble`` draws a pin as a Metal5 drop from the net's trunk to the lower edge, and its route check holds every drop clear of the other lines. In the bank, the top-plate switch's net SUM has VSS lines on both sides in its channel and its trunk (the assembler's guard option).

drc, lvs and pex of ``yc_mdac3`` run in every signoff run. The shield carries no device, so LVS cannot see it float. ``make test`` therefore checks that the merged extraction of section 3 has no node that only capacitors touch and no array shield apart from VCM, and two planted patches, one without the VCM tie and one whose floor misses the strip over the INP line, must be caught.

3 Extraction
============

The stage's transients run on a flat extraction with parallel fingers merged, ``build/own/yc_mdac3.spice``, which ``scripts/extract.tcl`` writes with the same Magic settings as signoff's extraction, ``ext2spice merge conservative`` and ``ext2spice cthresh 0.05``, and which ``signoff/mdac.toml`` names for the cell. The threshold leaves out 1,029 capacitors below 0.05 fF, 25 fF in all (``doc/ci_budget.rst`` section 3). It holds 686 device lines against 2,690 in the extraction that signoff makes with Magic, the same 2,630 MOS fingers once M is counted, and a conversion cycle runs about four times faster (``doc/ci_budget.rst`` section 2). The test ``extract-second`` holds its total capacitance within 2 % of that extraction (12.08 pF against 12.05 pF) and its finger count equal to it. With ``extracted`` set, ``signoff extract`` returns the project's netlist, so the test asks for Magic's through a configuration of its own.

``scripts/wiring.tcl`` reads the top-level wiring of each net from the merged extractions: the capacitance of the net in ``yc_mdac3`` less that of the cell nets that form it. The loop bench carries these values, and the test ``loop-wiring-current`` holds them to a fresh reading within 1 fF. The values are listed below.

========  =========  =======================================================
Net       Wiring     Pieces taken away
========  =========  =======================================================
SUMP      48.0 fF    array TOP_P1 to TOP_P10, op-amp INN, top-plate switch A
SUMN      52.3 fF    array TOP_N1 to TOP_N10, op-amp INP, top-plate switch A
VOUTP     109.8 fF   op-amp OUTP, CMFB OUTP, Cf switch B, reset switch A
VOUTN     146.6 fF   as VOUTP, on the N side
CFP       56.0 fF    array BOT_P9 and BOT_P10, Cf switch A, Cf reset A
CFN       52.4 fF    as CFP, on the N side
========  =========  =======================================================

The test ``wiring-hand`` compares SUMP with a hand figure from the kit's Magic extraction rules: the 141.6 um bus over its floor and between its guards, 30.9 fF, and the drops and climbs under Metal4, 5.1 fF, 36.0 fF in all. The extraction must lie above that figure, since the bank's own SUM lines and the vias are left out of it, and below 1.6 times it.

4 Benches
=========

Every bench of this section runs on the extracted stage under the stage's bench conditions: 10 MS/s, 0.2 ns clock edges, 1.5 ns between PH1 and PH2 both ways, PH1E 1.0 ns before PH1, 0.4 pF on each output, references through 10 ohm with 100 pF, inputs through 50 ohm and IBIAS from an ideal 10 uA source. Each post step prints the input common mode (the mean of SUMP and SUMN) and the output common mode at the end of each measured PH2, and fails the run when either is more than 10 mV from its target (VCMI and VCM). It also prints the least Vds - Vdsat over the op-amp's devices, taken from a ``show`` table.

Each transient starts from an operating point with PH1 high, and two warm-up conversions follow before the first measured one. In PH1 the CMFB node has no DC path, so the operating point leaves it where the leakage of the open CMFB switches puts it (0.987 V at tt, against 0.731 V in steady operation). The bench therefore holds CMFB at VBP through a switch, ``Sstart``, that opens 1.1 ns into the run, as its control falls from VDD between 1.0 and 1.2 ns. VBP lies within 1.2 mV of the steady PH1 value of CMFB at tt, and from there the output common-mode error falls by about a factor of five a conversion. The plan's bench conditions name five warm-up conversions from the plain operating point. Those five left the output common mode about 1 mV (tt, ff_cold) and 1.5 mV (ss_hot) short of its settled value, while two from VBP leave it within 0.8 mV of five from VBP (``doc/ci_budget.rst`` section 3).

The margin covers exactly the devices that the ota bench judges in ``yc_ota``: every device but the dummies, the nulling devices on R1 and R2 and the first-stage reset switch, which is 39 devices of the merged extraction of the present layout (test ``mdac-opamp-count``). ``bench/mdac_oppoint.tcl`` finds each of them in the flat extraction of the stage by its model, size, finger count and nets. The op-amp's ports are placed on the stage's nets as in ``design/yc_mdac3.spice`` (INP on SUMN, RST on PH1), its named nets carry the prefix ``xota.``, and its unnamed nets are matched one to one. The run fails when a device is not found. Earlier versions took only the devices with a terminal on a net of ``xota`` and judged 32, which left out the second-stage and first-stage loads, the diode of the first-stage common-mode amplifier, the VBP replica and the cascode that sinks its current. The least-margin rows of section 5 were measured with that selection. On the logs of ``signoff sim`` runs of commit a6db993 (residue and supply at all three corners, settle at tt) both selections gave the same least margin, and the seven added devices lay at least 71.8 mV in saturation.

The settle bench (``bench/settle.sp``, ``bench/settle_post.tcl``) follows the warm-up with two conversions at N = 4 whose inputs are +0.125 V and -0.125 V, so the residue steps from zero by +0.5 V and -0.5 V. PH2 of those two lasts 200 ns. ``t_settle_ns`` is the later of the two times from the PH2 edge after which the differential output stays within 0.5 mV of its value at the end of PH2. The supply bench (``bench/supply.sp``) runs eight conversions of a full-scale sine after the warm-up, with the codes of an ideal sub-ADC written in the deck, and prints ``idd_ma``, the mean VDD current. The settle post step fails a step that starts less than half its size from its final value at the PH2 edge, so a flat wave cannot pass as a step settled in 0 ns. ``tests/read_times.test`` places every output and common-mode read of the settle, supply, residue and cm_recover decks inside its own PH2, from each deck's clock sources.

The test ``supply-hand-current`` holds ``idd_ma`` against a second figure: the op-amp's static current from the ota bench (668.74 uA) plus the current of the gates, switch drivers and CMFB switches from a run of the supply deck on the schematic stage with the op-amp on a supply of its own (107.13 uA, ``tests/cases/supply_split.sh``). The sum, 0.776 mA, lies 4.6 % under the 0.8135 mA of the supply bench at tt in ``signoff sim`` on the design of commit 64ebd97 with the benches and extraction of commit a6f8b3c, because the schematic leaves out the wiring that the gates drive. The test allows 0.85 to 1.15 of the bench figure, which a factor of 2 or the 10 uA of IBIAS alone falls far outside.

The residue bench (``bench/residue.sp``, ``bench/residue_post.tcl``) follows the warm-up with 43 conversions. Each code N = 0 to 8 is taken at the top, the middle and the bottom of its range, and V_REF / 8 (62.5 mV) beyond each end with the code unchanged, so the ideal residue covers the whole +/-0.5 V. The ends of a range are the sub-ADC thresholds (2k - 9) V_REF / 8, and every input is clipped to the +/-0.5 V full scale. A clipped point that falls on a range end is taken once, so codes 0 and 8 have four inputs and the other codes five. The residue at the end of each PH2 is compared with equation (4) with every e_i = 0, computed by ``hand::residue``, and ``err_max_mv`` is the largest error in magnitude over all 43 conversions. The post step prints the error of every conversion, the signed worst error of each code over all its inputs (``err_codeN_mv``), the stage gain between the ends of each range averaged over the codes (``stage_gain``) and the op-amp gain seen at the summing nodes between the same ends (``summing_gain_db``). The gains leave out the points beyond the ranges, so they still describe the +/-0.25 V residue of a correct code. From V_REF the post step builds the list of wanted inputs of each code and fails, naming the code and the point, when the log does not hold 43 conversions or when a point is missing, taken twice or more than 0.1 mV away from its input.

5 Results
=========

The figures below come from the ``signoff run signoff/mdac.toml`` of the CI run of commit a67cb7a on a clean clone, held to two cores (``doc/ci_budget.rst`` section 6). Times are from the PH2 edge.

===================================  ==============  ==============  ==============
Figure                               tt              ss_hot          ff_cold
===================================  ==============  ==============  ==============
t_settle_ns (row limit 40 ns)        28.41           33.64           30.17
+0.5 V step, settling time           27.88 ns        32.04 ns        29.95 ns
-0.5 V step, settling time           28.41 ns        33.64 ns        30.17 ns
+0.5 V step, final value             +0.4988 V       +0.4982 V       +0.4990 V
-0.5 V step, final value             -0.4985 V       -0.4980 V       -0.4987 V
peak slope of the output             98 V/us         78 V/us         120 V/us
input common mode, both steps        -3.8 mV         -3.0 mV         -4.9 mV
output common mode, worst step       +1.8 mV         +5.3 mV         -1.8 mV
least margin at the step ends        -133.8 mV       -153.7 mV       -110.2 mV
idd_ma (row limit 1.2 mA)            0.814           0.810           0.826
supply bench, common modes           -4.2 to -0.2    -3.0 to +5.2    -5.2 to -3.2
supply bench, least margin           +0.5 mV         -23.5 mV        +32.5 mV
===================================  ==============  ==============  ==============

The common modes are given against VCMI and VCM, in mV, and the supply bench's range covers both over its eight measured conversions. The settling times follow a single pole at the loop crossover (``doc/loop.rst``) after the slewing time that the post step prints: 2.5 + ln(1000) / (2 pi 43.58 MHz) = 27.7 ns at tt and 3.0 + ln(1000) / (2 pi 34.58 MHz) = 34.8 ns at ss_hot. At ff_cold the same estimate gives 23.1 ns against 30.2 ns, because the 56 deg margin there leaves a ringing tail.

Both step ends lie 1.0 to 2.0 mV inside 0.5 V, a gain about 0.3 % low, because at 0.25 V from VCM on each output the op-amp's second-stage cascodes leave saturation and its gain falls (``doc/ota.rst`` section 4.4).

The residue bench misses its row over the stage's 1.0 Vpp range at all three corners. The figures below come from ``signoff sim signoff/mdac.toml residue`` at each corner on commit dcac131, whose stage is the one of the settle figures above. The worst point is code 7 at +0.25 V in, a residue of -0.5 V, at every corner. The error at a residue of +/-0.25 V is within 0.01 mV of the earlier bench that took only the range of a correct code.

===================================  ==============  ==============  ==============
Figure                               tt              ss_hot          ff_cold
===================================  ==============  ==============  ==============
err_max_mv (row limit 1.0 mV)        1.5327          1.9675          1.3429
worst code, at +0.25 V in            7               7               7
worst error at +/-0.25 V residue     0.544 mV        0.643 mV        0.556 mV
code 4, residue +0.5 V               -1.234 mV       -1.686 mV       -0.960 mV
code 4, residue +0.25 V              -0.202 mV       -0.346 mV       -0.107 mV
code 4, residue 0                    +0.158 mV       +0.124 mV       +0.196 mV
code 4, residue -0.25 V              +0.524 mV       +0.577 mV       +0.499 mV
code 4, residue -0.5 V               +1.509 mV       +1.919 mV       +1.305 mV
stage_gain                           3.99432         3.99262         3.99537
summing_gain_db                      84.58           81.66           88.78
least margin after the last PH2      -132.8 mV       -154.0 mV       -108.6 mV
===================================  ==============  ==============  ==============

Commit 33b9554 moved the Metal5 wall of every unit 0.03 um away from its bottom plate and made the AGG channel 0.08 um higher (``doc/layout_notes.rst`` section 3). The ``signoff run signoff/mdac.toml`` made on its tree gave err_max_mv 1.5606, 1.9897 and 1.3607 mV at tt, ss_hot and ff_cold, at the same worst point, and 0.574, 0.662 and 0.574 mV at +/-0.25 V residue. Its t_settle_ns lay between 28.37 and 33.51 ns.

Within +/-0.25 V the error of each conversion is close to an offset of about +0.15 mV plus a gain error of -0.14 % of the residue. Equation (2) accounts for -0.044 % of that gain at tt, and the gate-drain capacitance of the op-amp's input pair for -0.097 %, since it couples the summing node to a first-stage output that follows the residue (``doc/hand.rst`` section 5). Past 0.25 V the error grows faster than the residue, by about 1 mV for the last 0.25 V at tt, because the op-amp's gain falls there. ``stage_gain`` and ``summing_gain_db`` are taken between the ends of each code's own range. The last conversion leaves -0.5 V, where the second-stage NMOS cascode on VOUTP is in triode at every corner. The residue row stays in ``signoff/pending`` until the op-amp holds its gain over the range.

Two faults guard the array inside the stage. ``cap_enlarged_residue`` draws unit P3 2 % larger (8.16 um x 8.00 um) in the layout and in the array schematic (``tests/faults/cap_enlarged_both.patch``). Signoff simulates only an extraction that matches its schematic, so a unit enlarged in the layout alone never reached the residue row. With both views patched, the residue row failed at every corner on the earlier bench, as listed below from the fault's run in the ``.ci/run`` of commit 5dbf62a on a clean clone. Since the row also misses on the clean stage over the extended range, signoff does not count the fault, and it stands in ``signoff/pending``.

=========================  ==============  ==============  ==============
Figure                     tt              ss_hot          ff_cold
=========================  ==============  ==============  ==============
err_max_mv, P3 enlarged    2.9799          3.1244          2.8932
worst code                 3               3               3
err_max_mv, same run       0.5523          0.6439          0.5557
=========================  ==============  ==============  ==============

The last row is the clean stage in the same run. The fault ``edge_unit_moved`` is described in ``doc/spread.rst`` section 4.

The least Vds - Vdsat of the op-amp is negative at the end of each full-scale step, because a residue of 0.5 V puts 0.25 V on each output and the second-stage cascodes leave saturation there. A code one off at a sub-ADC threshold, which the redundancy must absorb, and every transition run of the code-error measurement reach that residue. The benches print the margin and gate nothing on it.

6 Attempts
==========

The first layout failed both benches on its common modes. The changes that led to the figures of section 5 are recorded below. The first two rows come from ``signoff sim signoff/mdac.toml settle --corner tt`` and ``supply`` at tt and ss_hot, run on clean copies of commits 91cf4c3 and 336cb3b, and the third from the CI run of section 5.

=====================================================  ===========================================================
Layout                                                 Result
=====================================================  ===========================================================
91cf4c3: first layout, top-plate switch of 8           input common mode -14.4 mV, the -0.5 V step that follows
fingers, no first-stage reset, VBP replica at 3.94 um  a +0.5 V step ended at -0.4802 V, t_settle_ns 28.0
336cb3b: top-plate switch of 2 fingers, first-stage    input common mode -3.0 mV, steps end at +0.4988 V and
reset on PH1                                           -0.4985 V; output common mode +8.1 mV at tt in the settle
                                                       bench and +13.4 mV at ss_hot in the supply bench
e6e59d5: VBP replica at 4.15 um                        output common mode within +1.5 mV at tt, +5.2 mV at ss_hot
                                                       and -3.2 mV at ff_cold (section 5)
=====================================================  ===========================================================

The turn-off charge of the top-plate switch shifts both summing nodes alike, by about q / 1.4 pF, so the 4 times smaller switch cut the shift from 14 mV to 3 mV. The output common mode of the switched-capacitor CMFB settles at VCM - (VBP - V_need), where V_need is the load gate voltage that balances the second stage, so a wider replica raises VBP and lowers the output common mode at every corner.
