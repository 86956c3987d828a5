# Yucap

Yucap is a library of matched layout primitives for 1.2 V mixed-signal IP on IHP SG13G2. Each primitive is a Magic Tcl generator in `lib/` with an xschem symbol and schematic in `xschem/`, and each concrete cell is built from source by a script in `layout/`. The library is proven on a fully differential 3-bit MDAC stage, the front-end stage of a pipeline converter.

## 1 Cells

The cells built so far are listed below.

| Cell | Function | Ports |
|---|---|---|
| `yc_capunit` | 8.0 um x 8.0 um `cap_cmim` inside a shield on every metal layer, one top-plate opening and one floor hole | TOP, BOT, VCM |
| `yc_caparray` | 2 x 10 core of shielded units in a full dummy ring (4 x 12 positions), common-centroid order, AGG channel between the core rows | TOP_P1..P10, TOP_N1..N10, BOT_P1..P10, BOT_N1..N10, VCM, AGG |
| `yc_capunit_w12`, `yc_capunit_w26`, `yc_capunit_w30` | the unit at 12.52 um x 11.8 um, 26.0 um x 25.2 um and 30.0 um x 30.0 um, the largest size | TOP, BOT, VCM |
| `yc_caparray_w12`, `yc_caparray_w30` | the array with 6 columns (2 x 4 core, 4 x 6 positions) of 12.52 um x 11.8 um and of 30.0 um units | TOP_P1..P4, TOP_N1..N4, BOT_P1..P4, BOT_N1..N4, VCM, AGG |
| `yc_diffpair_p` | PMOS input pair, 72 um / 0.5 um a side, common centroid over two rows, end dummies | G1, G2, D1, D2, S, B |
| `yc_mirror_n`, `yc_mirror_p` | cascoded current mirrors, 1:5 NMOS and 1:10 PMOS, mirror and cascode rows | IN, OUT, CASC, S, B |
| `yc_stack_n`, `yc_stack_p1`, `yc_stack_p2` | common-source stacks: NMOS two sides with a cascode row, a single PMOS device, PMOS split gates 4 + 12 fingers with cascodes | G or G1, G2, then C, S, D1, D2, B as drawn |
| `yc_guardring_p`, `yc_guardring_n` | p-tap and n-tap guard rings, each around a MOS decoupling capacitor | C, VSS or VDD |
| `yc_asm_demo`, `yc_asm_mix` | assembler test cells: a mirror, a load and a capacitor, and every generator over three columns | as in their schematics |
| `yc_switch_tg`, `yc_switch_n`, `yc_switch_ntop`, `yc_switch_p`, `yc_switch_cm` | switches with their own drivers: input transmission gate, reference and top-plate NMOS, reference PMOS, CMFB transmission gate, closed when EN is high | A, B, EN, VDD, VSS |
| `yc_gate_inv`, `yc_gate_nand2`, `yc_gate_nor2` | switch-control gates | A (and B), Y, VDD, VSS |
| `yc_ota` | two-stage fully differential op-amp of the MDAC, 29 primitive groups assembled in one cell, pins on its lower edge | INP, INN, OUTP, OUTN, CMFB, CMC_OUT, CMC_IN, VBP, IBIAS, RST, VDD, VSS |
| `yc_cmfb` | switched-capacitor CMFB of the op-amp: 5 um x 5 um shielded units (C1 one, C2 four a side) and eight `yc_switch_cm` transmission gates, assembled in four columns, pins on its lower edge | OUTP, OUTN, VCM, VBP, CMFB, PH1, PH2, VDD, VSS |
| `yc_mdac3` | the fully differential 3-bit MDAC stage, laid out whole: array, op-amp, CMFB and two mirrored switch banks with their code gates (`doc/mdac.rst`) | VINP, VINN, VOUTP, VOUTN, VREFP, VREFN, VCM, VCMI, IBIAS, PH1, PH1E, PH2, D1..D8, CAL, VDD, VSS |

Units P1 to P8 and N1 to N8 are the sampling units, and P9, P10, N9 and N10 form Cf. The cells with a size suffix hold the capacitor generators clean across their 5 um to 30 um range and take no part in the MDAC. Layouts are built into `build/` and never committed.

## 2 Commands

Two commands cover normal use, run from the top of a clone.

| Command | What it does |
|---|---|
| `make` | builds every layout and LVS netlist, then runs `signoff run signoff/mdac.toml` |
| `make test` | builds the layouts, runs the generator, ring-check and bench tests, and prints `N passed, N failed` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, the one list of open items.

## 3 Tools

The project uses the tools below, all found on PATH, with the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| `signoff` | DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, specification rows |
| Magic 8.3 | layout generation and GDS output |
| xschem 3.4 | schematics and the LVS source netlists |
| KLayout, netgen | called by `signoff` |
| ngspice 45 | benches |
| tclsh 8.6 with tcltest, GNU make | tests and build |

Every tool that the specification names is served on this machine, so none is replaced. `.ci/run` installs make, Tcl and patch (which the tests use to plant faults) from Debian's packages where they are missing, and fails at once when a chip tool or the kit is absent.

## 4 Layout

The files are laid out as below.

| Folder | Contents |
|---|---|
| `lib/` | generator procedures |
| `layout/` | one build script per signoff cell |
| `xschem/` | symbols, schematics and `xschemrc` |
| `scripts/` | netlisting, the xschem views written from the design netlists, the merged extraction of the MDAC (`extract.tcl`) and its wiring figures (`wiring.tcl`) |
| `bench/` | ngspice decks and their Tcl post-processing |
| `checks/` | the guard-ring check, run in Magic (`make rings`), the check of each array unit against the median of the others (`unit_spread.tcl`, run over the corners by `scripts/unit_spread.sh`) and the space beside wide metal (`wide_space.drc`, run by `make widespace`) |
| `hand/` | hand analysis of the stage equations (package `yucap_hand`) and its ideal ngspice stage |
| `design/` | schematic-level design netlists (`yc_ota.spice`, `yc_cmfb.spice`, `yc_switch.spice`, `yc_mdac3.spice`) and design decks run by hand |
| `signoff/` | `mdac.toml`, the locked limits files and `pending` |
| `doc/` | layout notes, hand analysis, bench reports and the design review table |
| `tests/` | tcltest suites, `cases/` and `faults/` (deliberate test bugs applied by signoff) |

## 5 Known issues

`signoff` judges DRC with the kit's KLayout deck, which checks the space beside wide metal (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) between a layer and its own wide part. KLayout shields that check, so a space between two wide lines is never reported. `checks/wide_space.drc` runs these rules with the kit's values as a space check of each layer alone, and keeps a pair when either of its edges runs along the wide part, and `make widespace` runs it on every cell. `make test` runs it too (`tests/wide_space.test`).

A rule that this check or another check outside `signoff` finds broken, and that is not mended yet, is listed in `KNOWN_ISSUES` and not in `signoff/pending`. Each row is its name, `mdac:drc:CELL/RULE` for the check above, then the reason. A row under which nothing fails must be removed, and the check fails on such a row. The file holds no row now. The rules it was written for, found on commit 4e9c2c9, were mended as `doc/layout_notes.rst` section 3 records.
