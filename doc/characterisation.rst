================================
Pair and mirror characterisation
================================

1 Benches
=========

Three benches run on the extracted cells at the corners of ``signoff/mdac.limits.toml``. They are described in the table below.

==========================  ===============  ==================================================================================
Bench                       Cell             Conditions
==========================  ===============  ==================================================================================
``bench/pair_offset.sp``    yc_diffpair_p    100 uA ideal tail from VDD into S, B at VDD, D1 and D2 at 0.30 V through 0 V sources,
                                             G2 at 0.40 V, G1 swept 0.39 V to 0.41 V in 50 uV steps
``bench/mirror_n.sp``       yc_mirror_n      10 uA ideal reference from VDD into IN, CASC at 0.50 V, OUT at 0.60 V, S and B at VSS
``bench/mirror_p.sp``       yc_mirror_p      10 uA ideal reference from IN to VSS, CASC at VDD - 0.90 V, OUT at 0.60 V, S and B at VDD
==========================  ===============  ==================================================================================

The pair bench prints ``offset_mv``, which is V(G1) - V(G2) where the two drain currents are equal, and the operating point at that input: ``vs_v``, ``id1_ua`` and ``id2_ua``. The mirror benches print ``ratio_err_pct`` = (Iout / Iin / ratio - 1) x 100 and ``rout_mohm``, which is the output resistance from a 1 Hz AC run with the source on OUT driven. ``bench/mirror_post.tcl`` reads Vds and Vdsat (PSP's ``vdss``) of every extracted finger from the log. It assigns each finger a role from its nets, since the extractor renumbers fingers and may swap drain and source. It then prints the least Vds - Vdsat of each role as ``margin_ROLE_mv``. PSP reports both ``vds`` and ``vdss`` as magnitudes for either device type, so the same difference serves both mirrors, and a negative margin is a finger below saturation.

The rows in ``signoff/mdac.toml`` are listed below. They are stretch rows without limits, because the specification bounds none of these figures.

==================  ==========================  =========================================
Row                 Figure                      Statistic
==================  ==========================  =========================================
pair_offset         ``pair_offset.offset_mv``   sigma over 30 fixed-seed mismatch samples
mirror_n_ratio      ``mirror_n.ratio_err_pct``  each corner
mirror_n_rout       ``mirror_n.rout_mohm``      each corner
mirror_p_ratio      ``mirror_p.ratio_err_pct``  each corner
mirror_p_rout       ``mirror_p.rout_mohm``      each corner
==================  ==========================  =========================================

2 Pair offset
=============

The operating point of the pair without mismatch comes from ``signoff sim signoff/mdac.toml pair_offset --corner CORNER --samples 0`` and is given below. The offset is zero at every corner because the extracted halves are identical.

=========  =========  ==========  ==========  ==========
Corner     V(S), V    ID1, uA     ID2, uA     offset, mV
=========  =========  ==========  ==========  ==========
tt         0.88456    50.000      50.000      0
ss_hot     0.87737    50.009      50.009      0
ff_cold    0.86559    50.000      50.000      0
=========  =========  ==========  ==========  ==========

At ss_hot the drains carry 18 nA more than the tail. This is junction leakage from the n-well at 125 C, and it is the same on both sides.

The offset sigma from ``signoff sim signoff/mdac.toml pair_offset --corner CORNER --samples N`` is set against the Pelgrom figure in the table below. The kit draws each device's threshold shift with a sigma of ``sg13g2_lv_pmos_delvto_mm`` / sqrt(W L / 1 um2), so A_VT is 2.2 mV um per device. With 36 um2 a side, sigma(Vos) = A_VT sqrt(2 / (W L)) = 0.519 mV.

=========  =======  ============  ===================
Corner     Samples  sigma, mV     against Pelgrom
=========  =======  ============  ===================
tt         30       0.397         0.766
ss_hot     30       0.399         0.770
ff_cold    30       0.397         0.765
tt         300      0.502         0.968
=========  =======  ============  ===================

The three 30-sample figures agree because every corner uses the same 30 seeds. These seeds happen to give a low draw, 1.6 standard errors below the 300-sample figure. The 300-sample run lies 3 % below Pelgrom, which leaves little for the current-factor and dw/dl terms that the hand figure omits.

3 Mirrors
=========

The mirror figures at each corner come from ``signoff sim signoff/mdac.toml mirror_n`` and ``signoff sim signoff/mdac.toml mirror_p``, and are given below. The margins are Vds - Vdsat in mV, the least over the fingers of each role.

===========  =========  =======  ===========  ===========  =========  =========  =========  =========
Cell         Corner     V(IN),   ratio_err,   rout,        reference  output     reference  output
                        V        %            Mohm         mirror     mirror     cascode    cascode
===========  =========  =======  ===========  ===========  =========  =========  =========  =========
yc_mirror_n  tt         0.32381  1.1129       0.58809      19.50      31.99      39.55      307.11
yc_mirror_n  ss_hot     0.31638  1.6294       0.45076      -11.56     4.39       -12.84     259.71
yc_mirror_n  ff_cold    0.31136  1.0033       0.67537      53.65      65.03      42.08      323.21
yc_mirror_p  tt         0.60942  0.0044       1.7883       88.50      88.75      87.02      96.35
yc_mirror_p  ss_hot     0.58333  -0.0152      1.0456       31.34      30.87      82.74      66.25
yc_mirror_p  ff_cold    0.65648  0.0344       1.9826       151.02     153.12     37.28      93.08
===========  =========  =======  ===========  ===========  =========  =========  =========  =========

Each yc_mirror_n finger carries 2.5 uA, so the mirror devices run near weak inversion with V(IN) at about 0.32 V. The reference branch stacks the mirror device and its cascode under V(IN), so it saturates only if V(IN) exceeds the sum of their two Vdsat values. This holds at tt and ff_cold but not at ss_hot, so no CASC value keeps both reference devices saturated there. The run ``signoff sim signoff/mdac.toml mirror_n --corner ss_hot --at vcasc=0.46,0.48,0.50,0.52,0.54``, shown below, moves margin from one device to the other without raising their sum. CASC = 0.50 V is the value that splits the shortfall evenly at ss_hot and leaves every device saturated at tt and ff_cold.

=========  ===========  ===========  ===========  ===========
CASC, V    reference    reference    sum, mV      rout, Mohm
           mirror, mV   cascode, mV
=========  ===========  ===========  ===========  ===========
0.46       -45.35       24.38        -20.97       0.28558
0.48       -28.26       5.40         -22.86       0.37362
0.50       -11.56       -12.84       -24.40       0.45076
0.52       4.73         -30.54       -25.81       0.50394
0.54       20.49        -47.73       -27.24       0.53461
=========  ===========  ===========  ===========  ===========

The yc_mirror_n ratio error is the output conductance of the mirror devices at work. At tt the output mirror fingers sit at Vds = 169.7 mV and the reference fingers at 157.2 mV, as ``bench/mirror_post.tcl`` prints them. With the 43.3 uS output conductance of the 20 output fingers at 50.6 uA, that 12.5 mV difference predicts +1.07 %, against the 1.11 % measured. yc_mirror_p keeps every device at least 30 mV into saturation at every corner with CASC at VDD - 0.90 V, and its ratio error stays within 0.035 %.

4 Hand checks
=============

``tests/characterisation.test`` reads the runs of the benches from their fixtures (``doc/ci_budget.rst`` section 5) and holds their figures against hand figures. Its output in ``make test`` on the layouts of this change is given below.

===================  ==========  ==========  =======  ==============
Check                Bench       Hand        Ratio    Passes within
===================  ==========  ==========  =======  ==============
pair sigma, mV       0.3974      0.5185      0.766    0.6 to 1.4
mirror_n rout, Mohm  0.5881      0.4854      1.211    1.0 to 1.5
mirror_p rout, Mohm  1.7883      1.4686      1.218    1.0 to 1.5
===================  ==========  ==========  =======  ==============

The Pelgrom figure takes A_VT from the kit's model file and the gate areas from the extracted netlist. The window allows for the 13 % sampling error of 30 samples.

The mirror hand figures come from a separate ngspice deck that holds both stacks of the cell alone. Each role is one instance whose model, w, l, ng and m are read from the cell's schematic netlist (``build/netlist/CELL.spice``, which LVS holds to the layout). The deck takes the model section, temperature and VDD from the deck that ``signoff sim`` wrote for the run, and fixes V(IN), V(CASC) and V(OUT) at the values that the bench printed, so the two inner nodes settle as they do in the bench.

The rout figure is gm_c ro_c ro_m from that deck at tt. For yc_mirror_n these are gm_c = 0.9986 mS, ro_c = 21.07 kohm and ro_m = 23.08 kohm, and for yc_mirror_p they are 0.9943 mS, 30.99 kohm and 47.67 kohm. The estimate leaves out three terms that all raise Rout: gmb_c / gm_c, 1 / (gm_c ro_m) and 1 / (gm_c ro_c). The bench must therefore sit at or above the estimate, and the check fails a ratio below 1.0. From the same operating points the three terms come to 0.121 + 0.043 + 0.048 = 0.211 for yc_mirror_n (gmb_c = 0.1203 mS) and 0.164 + 0.021 + 0.032 = 0.218 for yc_mirror_p (gmb_c = 0.1632 mS), which accounts for both measured ratios. The upper end of 1.5 leaves room for these terms and fails a bench figure twice the estimate. With ``rout_mohm`` halved in ``bench/mirror_n.sp`` and ``offset_mv`` doubled in ``bench/pair_offset.sp``, both checks failed, at ratios of 0.606 and 1.533. With ``rout_mohm`` scaled by 0.8 the mirror_n ratio fell to 0.969, which the present window fails and the former window of 0.9 to 1.5 passed. With m = 10 written for the output devices of ``build/netlist/yc_mirror_n.spice`` and the layout unchanged, the hand figure doubled and the check failed at a ratio of 0.606.

The margins are compared at ss_hot, where two yc_mirror_n devices sit below saturation. The deck takes Vds from its own node voltages, with the sign of the device type, and Vdsat from the model. The figures are given below.

===========  ==================  ==========  ==========
Cell         Role                Bench, mV   Deck, mV
===========  ==================  ==========  ==========
yc_mirror_n  reference mirror    -11.56      -11.563
yc_mirror_n  output mirror       4.39        4.395
yc_mirror_n  reference cascode   -12.84      -12.845
yc_mirror_n  output cascode      259.71      259.709
yc_mirror_p  reference mirror    31.34       31.337
yc_mirror_p  output mirror       30.87       30.866
yc_mirror_p  reference cascode   82.74       82.742
yc_mirror_p  output cascode      66.25       66.253
===========  ==================  ==========  ==========

Every bench margin must lie within 0.1 mV of the deck. The bench prints margins to 0.01 mV, and apart from that rounding the two differ only in the junction areas and dummy fingers of the extracted cell. They agree within 0.006 mV. The tolerance is 40 times below the smallest margin compared (4.39 mV), so a margin that is doubled, halved or of the wrong sign fails. With the margin in ``bench/mirror_post.tcl`` replaced by its absolute value, the yc_mirror_n comparison failed on both reference devices (+11.56 mV and +12.84 mV against the deck), and so did the five post-processing tests whose fingers sit below saturation. The test file before this change passed all its tests with that replacement in place.
