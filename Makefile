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
            yc_gate_inv yc_gate_nand2 yc_gate_nor2 yc_cmfb
LIB      := $(wildcard lib/*.tcl) layout/build.tcl

export PDK_ROOT

.PHONY: all layout netlist views signoff test rings clean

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

# yc_mdac3 has a schematic and no layout yet, so it is netlisted here and
# is not in CELLS.
netlist:
	bash scripts/netlist.sh build/netlist $(CELLS) yc_mdac3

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

signoff: layout netlist
	signoff run signoff/mdac.toml

test: layout netlist
	tclsh tests/run.tcl

clean:
	rm -rf build

rings: layout
	bash scripts/rings.sh $(CELLS)
