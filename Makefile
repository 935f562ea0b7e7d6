# PIPLA build and test

KIT ?= sky130
PDK_ROOT ?= /opt/pdk
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
export PYTHON_EXE
SETS := prims/sets.txt
CELLS := $(shell tclsh prims/cells.tcl $(SETS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATORS := tech/$(KIT).tcl prims/check.tcl prims/draw.tcl prims/mos.tcl prims/guard_ring.tcl \
	prims/switch.tcl prims/mim_array.tcl prims/rows.tcl prims/pair.tcl prims/mirror.tcl prims/build.tcl

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=prims/spice/%.spice)
PICTURED := mos_n1x035f4 guard_ring_n1 switch_n1p2 mim_array_q4 pair_n2x05f8 mirror_n1x05r14
PICTURES := $(PICTURED:%=doc/pictures/%.png)
BENCHES := benches/mim.sp benches/switch.sp benches/pair.sp benches/mirror.sp
PGA_CELLS := pga pga_decoder pga_bias pga_core pga_cmfb1 pga_cmfb2 pga_network pga_inv pga_nand2 pga_nor2 \
	pga_phases pga_inv_x4 pga_inv_x8 pga_nand2_x4 pga_nor2_x2 pga_control pga_romstub pga_dffsr pga_nand3 pga_xor2
PGA_BENCHES := loop bias standby control phases
PGA_PRIMITIVES := mirror_p042x4r161248 mirror_n2x1r1222 mirror_p55x1r221 switch_n05p1 switch_n1p2 switch_n2p4 switch_n1p2u switch_n1p2x2 switch_n1p2x4 switch_n1p2x8 switch_n1p2x16 \
	mos_p4x035f2 mos_p4x035f3 mos_p4x035f4 switch_n07p56x2 switch_n07p56x3 switch_n07p56x4 mim_array_pga pair_n2x07f4
PGA := $(PGA_CELLS:%=pga/spice/%.spice) $(PGA_BENCHES:%=benches/%.sp)
PGA_SCH := $(PGA_CELLS:%=pga/xschem/%.sch) $(PGA_CELLS:%=pga/xschem/%.sym) $(PGA_PRIMITIVES:%=pga/xschem/%.sym) \
	pga/xschem/servo.sym pga/xschem/xschemrc $(PGA_BENCHES:%=benches/%.sch)

.PHONY: all test structure signoff pending clean

# Recipes shared by several targets, written out so that make -n runs none of them
STRUCTURE = $(PYTHON_EXE) rules/structure.py --sets $(SETS) $(GDS)
PENDING = echo "Open items (signoff/pending):"; grep -v '^\#' signoff/pending
SIGNOFF = status=0; \
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(PENDING); \
	exit $$status
.DELETE_ON_ERROR:

all: $(GDS) $(SPICE) $(BENCHES) $(PICTURES) doc/devices.md doc/hand_analysis.md analysis/bias_range.txt $(PGA) $(PGA_SCH)

# Layouts, one Magic run a cell
build/gds/%.gds: $(SETS) $(GENERATORS)
	@mkdir -p build/gds build/logs
	@echo "make: drawing $*"
	@PIPLA_KIT=$(KIT) PIPLA_SETS=$(SETS) PIPLA_OUT=build/gds PIPLA_CELLS=$* \
		magic -dnull -noconsole -rcfile $(MAGICRC) prims/build.tcl >build/logs/$*.build.log 2>&1 \
		|| { grep '^build:' build/logs/$*.build.log; exit 1; }
	@test -f $@ || { echo "make: $* drew no layout, see build/logs/$*.build.log"; exit 1; }

# Schematics, written from the same sets
prims/spice/%.spice: $(SETS) prims/netlist.tcl prims/check.tcl tech/$(KIT).tcl
	@tclsh prims/netlist.tcl -kit $(KIT) $*

$(BENCHES) &: $(SETS) benches/write.tcl prims/netlist.tcl prims/check.tcl
	@tclsh benches/write.tcl

# PGA schematics, symbols and benches, written by one script, which then has xschem netlist them
$(PGA) $(PGA_SCH) &: pga/netlist.tcl pga/schematic.tcl pga/phases.tcl pga/control.tcl $(PGA_PRIMITIVES:%=prims/spice/%.spice)
	@PDK_ROOT=$(PDK_ROOT) tclsh pga/netlist.tcl

# Device figures from the kit's models, one ngspice run a corner
analysis/devices.txt doc/devices.md &: analysis/devices.tcl
	@PDK_ROOT=$(PDK_ROOT) tclsh analysis/devices.tcl

# Hand analysis of the PGA schedule on those figures, with the bias range that benches/bias_range.tcl reads
doc/hand_analysis.md analysis/bias_range.txt &: analysis/hand.tcl analysis/pga.params analysis/devices.txt analysis/devices.tcl
	@mkdir -p build/logs
	@tclsh analysis/hand.tcl >build/logs/hand.log 2>&1 || { tail -5 build/logs/hand.log; exit 1; }
	@grep '^hand: ' build/logs/hand.log | grep -v '^hand: code\|^hand: fault\|^hand: bias' || true

# Pictures of one set of each generator
doc/pictures/%.png: build/gds/%.gds doc/render.py
	@$(PYTHON_EXE) doc/render.py doc/pictures $<

# Own tests and the structure check, then every sign-off configuration whole, then the open items
test: all
	@tclsh tests/run.tcl
	@$(STRUCTURE)
	@$(SIGNOFF)
	@tclsh tests/run.tcl tests/loop_vs_hand.tcl tests/bias_vs_hand.tcl tests/bias_spread_vs_hand.tcl tests/phases_vs_hand.tcl

# Rings and dummies of every matched cell
structure: $(GDS)
	@$(STRUCTURE)

signoff:
	@$(SIGNOFF)

pending:
	@$(PENDING)

clean:
	rm -rf build
