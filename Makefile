# ============================================================================
#  Makefile  Yucap layouts, netlists, signoff and tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := yc_capunit yc_caparray yc_diffpair_p yc_mirror_n yc_mirror_p \
            yc_stack_n yc_stack_p1 yc_stack_p2 yc_asm_demo yc_asm_mix \
            yc_guardring_p yc_guardring_n \
            yc_capunit_w12 yc_capunit_w26 yc_capunit_w30 yc_caparray_w12 \
            yc_caparray_w30 yc_ota \
            yc_switch_tg yc_switch_n yc_switch_ntop yc_switch_p yc_switch_cm \
            yc_gate_inv yc_gate_nand2 yc_gate_nor2 yc_cmfb yc_mdac3
LIB      := $(wildcard lib/*.tcl) layout/build.tcl

export PDK_ROOT

.PHONY: all layout netlist own views signoff test rings widespace clean

all: signoff

# ----------------------------------------------------------------------------
#  Layouts and LVS sources
# ----------------------------------------------------------------------------

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(LIB)
	@mkdir -p build/log
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/log/magic_$*.log 2>&1 \
		|| { tail -5 build/log/magic_$*.log; exit 1; }
	@test -s $@

# the MDAC places the built array, op-amp and CMFB
build/gds/yc_mdac3.gds: build/gds/yc_caparray.gds build/gds/yc_ota.gds build/gds/yc_cmfb.gds

# extractions with parallel fingers merged: the MDAC for its transients,
# and the cells that the loop bench assembles for its wiring figures
OWN := yc_mdac3 yc_caparray yc_ota yc_cmfb yc_switch_tg yc_switch_n yc_switch_ntop
own: $(OWN:%=build/own/%.spice)

build/own/%.spice: build/gds/%.gds scripts/extract.tcl
	@mkdir -p build/own build/log
	EXTRACT_CELL=$* EXTRACT_OUT=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) scripts/extract.tcl \
		</dev/null >build/log/extract_$*.log 2>&1 || { grep 'extract:' build/log/extract_$*.log; exit 1; }
	@test -s $@

netlist:
	bash scripts/netlist.sh build/netlist $(CELLS)

# xschem views of the op-amp, the switch cells and the CMFB, written from
# their design netlists and committed.  The CMFB and the MDAC place drawn
# cells by their symbols, so they come after the switch cells.
views:
	tclsh scripts/spice_xschem.tcl design/yc_ota.spice yc_ota xschem
	tclsh scripts/spice_xschem.tcl design/yc_switch.spice yc_switch_tg xschem
	tclsh scripts/spice_xschem.tcl design/yc_cmfb.spice yc_cmfb xschem xschem
	tclsh scripts/spice_xschem.tcl design/yc_mdac3.spice yc_mdac3 xschem xschem

# ----------------------------------------------------------------------------
#  Signoff and tests
# ----------------------------------------------------------------------------

signoff: layout netlist own
	signoff run signoff/mdac.toml

test: layout netlist own
	tclsh tests/run.tcl

clean:
	rm -rf build

rings: layout
	bash scripts/rings.sh $(CELLS)

widespace: layout
	tclsh checks/wide_space.tcl KNOWN_ISSUES build/gds build/wide_space $(CELLS)
