# impkit views. `make` runs the main job: every layout, then the sign-off of every block.
# `make test` runs the tests, the layouts and the three sign-offs, and prints the open list.
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
LIB     := $(wildcard impkit/*.tcl)

# every drawn primitive: one driver per cell under cells/ (sizes.tcl holds their sizes)
CELLS   := $(filter-out sizes,$(basename $(notdir $(wildcard cells/*.tcl))))
CONFIGS := primitives rectifier monitor

.PHONY: all layout blocks isoring signoff sizing size-study guide sweep crossings rectable p1v test suite clean
all: layout signoff

# the blocks, from the primitives' views: rectifier/NAME.tcl draws build/mag/NAME.mag after the
# primitives it places. `make layout` builds every cell and both blocks; `make blocks` the blocks
BLOCKS  := rect_ldcf rect_sb lim_rail

layout: $(CELLS:%=build/mag/%.mag) $(BLOCKS:%=build/mag/%.mag)

blocks: $(BLOCKS:%=build/mag/%.mag)

build/mag/%.mag: cells/%.tcl cells/sizes.tcl $(LIB)
	@mkdir -p build/mag
	IMPKIT_DRIVER=$< $(MAGIC) impkit/drive.tcl > build/mag/$*.out 2>&1 || { cat build/mag/$*.out; exit 1; }

$(BLOCKS:%=build/mag/%.mag): build/mag/%.mag: rectifier/%.tcl rectifier/block.tcl rectifier/cc_volts.tcl \
		$(CELLS:%=build/mag/%.mag) $(LIB)
	IMPKIT_DRIVER=$< $(MAGIC) impkit/drive.tcl > build/mag/$*.out 2>&1 || { cat build/mag/$*.out; exit 1; }

# NBL-isolated tubs: every NBL region closed by an nwell ring tied to one net, read from the
# drawn cells (extraction can't see an open ring: the nwell pieces join through the NBL)
ISO_CELLS := $(filter xpair_n_% niso_% nmos_lim_%,$(CELLS))
isoring: $(ISO_CELLS:%=build/mag/%.mag)
	tclsh impkit/isoring.tcl $^

# the body-effect fit: ngspice V_th sweeps of sg13_hv_pmos and sg13_hv_nmos against V_sb
# (sizing/results/vth_*.csv), then the fit and its report, sizing/results/bodyfit.md; then the
# sizing study's report and rectifier/sizes.tcl from its committed results (make size-study
# runs the study)
sizing:
	tclsh sizing/vth_sweep.tcl
	tclsh sizing/bodyfit.tcl
	tclsh sizing/size_rect.tcl --report

# the sizing study of the rectifier itself (sizing/results/size_rect.csv, then the report and
# rectifier/sizes.tcl): pce953 sweeps of the candidates on the schematic at seven corners,
# about 90 core-minutes on three ngspice processes
size-study:
	tclsh sizing/size_rect.tcl --jobs 3

# the guide of pce953's short form: the full sweep of the schematic at every corner
# (benches/guide/CORNER.guide, about 26 core-minutes); a tcltest asks for it again when the
# schematic or the sweep's code changes
guide:
	tclsh benches/sweep.tcl guide

# the full pce953 sweep of the extracted rect_ldcf at corner C (default tt_27), outside CI: the
# datasheet's curves and the check of the short form; the netlist is signoff's extraction
C ?= tt_27
sweep:
	tclsh benches/sweep.tcl one $(C) full build/signoff/rectifier/netlists/rect_ldcf.spice build/sweep/$(C)

# the extracted rect_ldcf's three benches at the corner crossings of benches/crossings.toml,
# outside CI, into docs/rectifier.md (about 40 core-minutes); the netlist is signoff's extraction
crossings:
	tclsh benches/crossings.tcl build/signoff/rectifier/netlists/rect_ldcf.spice --write docs/rectifier.md

# the user guide's figures table, from the committed records of a signoff run and a schematic run
RUN ?= docs/runs/ci-d07a837
SCH ?= docs/runs/schematic-f143026
rectable:
	tclsh docs/rectable.tcl --write docs/rectifier.md "$$(cat $(RUN)/label)" $(RUN)/report.json $(RUN)/values.csv \
		"$$(cat $(SCH)/label)" $(SCH)/values.csv

# the p_1v sensitivity study of the rectifier at ss_0 (sizing/results/p1v_study.md): about 31
# core-minutes on two ngspice processes; it reuses a run whose code, netlist and corner are
# unchanged
p1v:
	tclsh sizing/p1v_study.tcl

# each sign-off prints its verdict; only a last line SIGNOFF PASS is signed off
signoff: layout
	@for c in $(CONFIGS); do signoff run signoff/$$c.toml || exit 1; done

test:
	tclsh tests/all.tcl $(CONFIGS)

# one tcltest file alone, e.g. `make suite T=rings.test` (a planted fault's own test runs so)
T ?= *.test
suite:
	IMPKIT_TESTS='$(T)' IMPKIT_DRIVER=tests/magic.tcl $(MAGIC) impkit/drive.tcl

clean:
	rm -rf build
