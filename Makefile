# quoin-pulse build and simulation targets

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/quoin_pulse.toml
PYTHON := build/venv/bin/python
CELLS := qp_pg qp_ps qp_lobuf qp_mixer qp_da
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNERS := typ slow fast
JOBS ?= $(shell nproc)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := qp_ps qp_lobuf qp_mixer qp_da
LAYOUTS := $(DRAWN:%=build/layout/%.gds) build/layout/qp_core.gds

.PHONY: all netlist rtl venv gds merged test typ corners mc crossings plots layout model psd flow clean

all: netlist rtl venv gds merged

# xschem leaves to SPICE
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

# drawn cells, one Magic run for each; Magic leaves EXTBlock out of rppd, so KLayout adds it
gds: $(LAYOUTS)

build/layout/%.gds: layout/core.tcl $(DRAWN:%=layout/%.tcl) layout/qp_core.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 build/layout/$*.log; exit 1; }
	klayout -b -r layout/extblock.py -rd files=$@

# Finger-merged extractions, which the transistor benches simulate: Magic's
# extraction from signoff, then parallel fingers joined into one device each
MERGED := $(DRAWN:%=build/merged/%.spice) build/merged/qp_core.spice

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds python/quoin_pulse/merge.py $(NETLISTS) spice/qp_core.spice | venv
	@mkdir -p build/merged
	signoff extract signoff/qp_core.toml $*
	PYTHONPATH=python $(PYTHON) -m quoin_pulse.merge build/extracted/$*.spice $@

# logic for d_cosim
rtl: build/rtl/qp_logic.vvp

build/rtl/qp_logic.vvp: rtl/qp_logic_cosim.sv rtl/qp_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

venv: build/venv/.done

build/venv/.done: python/requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r python/requirements.txt
	touch $@

# the project's test command; signoff/qp_core.toml judges the drawn cells
test: all
	cd python && ../$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

typ: all
	signoff sim $(CONFIG) tx_prbs --corner typ

# Sweeps outside CI, recorded whole in doc/. signoff sim exits 1 when a row
# misses, which is what these records are for, so its status is kept, not obeyed.
RECORDS := build/records
RECORD = PYTHONPATH=python $(PYTHON) -m quoin_pulse.records
LO_DELAYS := 62.5p,125p,187.5p
ALL_CORNERS := typ,slow,fast
EDGE_CORNERS := slow,fast

define sweep
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) $(2) -j $(JOBS) --out $(RECORDS)/$(1) > $(RECORDS)/$(1).out 2>&1; \
	    echo "signoff sim exit status $$?" >> $(RECORDS)/$(1).out
	cp $(RECORDS)/$(1).out $(RECORDS)/$(1)/signoff.out
endef

corners: all
	$(call sweep,corners,tx_prbs --corner $(ALL_CORNERS) --samples 0)
	$(call sweep,lo_phase,tx_prbs --corner $(EDGE_CORNERS) --at tlo=$(LO_DELAYS) --samples 0)
	$(RECORD) doc/lo_phase.md --runs $(RECORDS)/corners $(RECORDS)/lo_phase --bench tx_prbs \
	    --title "Corners and LO phase" --key correlation \
	    --about "tx_prbs ran at typ, slow and fast, then at slow and fast with the LO a quarter, a half and three quarters of a cycle later (tlo of 62.5, 125 and 187.5 ps), without mismatch, on the extracted core." \
	    --figures errors vpp_min_mv width_ns correlation flip_step_01_db flip_step_10_db flip_step_first_db gap_floor_pct flip_trail_ns flip_lead_ns residual_lo_db power_mw

mc: all
	$(call sweep,mismatch,tx_sym --corner $(ALL_CORNERS) --samples 10)
	$(RECORD) doc/mismatch.md --runs $(RECORDS)/mismatch --bench tx_sym \
	    --title "Mismatch" --key correlation \
	    --about "tx_sym ran with ten fixed-seed mismatch samples at typ, slow and fast on the extracted core." \
	    --figures correlation errors vpp_min_mv width_ns residual_lo_db flip_trail_ns flip_lead_ns

# block benches once at every crossing outside CI, then tx_sym at the worst three
CROSSING_BENCHES := pg_timing pg_ramp ps_skew lobuf_loop mixer_pass da_tail da_ramp da_cm da_s11 ref_loop
CROSSING_CORNERS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml | paste -sd,)

crossings: all
	@mkdir -p build/crossings/blocks build/crossings/transmitter
	@# signoff sim exits 1 when a row misses, which is what this record is for, so its status is kept, not obeyed
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/crossings/blocks > build/crossings/blocks.out 2>&1; echo "signoff sim exit status $$?" >> build/crossings/blocks.out
	cp build/crossings/blocks.out build/crossings/blocks/signoff.out
	PYTHONPATH=python $(PYTHON) -m quoin_pulse.crossings worst build/crossings/blocks > build/crossings/worst
	signoff sim benches/crossings.toml tx_sym --corner $$(cat build/crossings/worst) --samples 3 -j $(JOBS) \
	    --out build/crossings/transmitter > build/crossings/transmitter.out 2>&1; echo "signoff sim exit status $$?" >> build/crossings/transmitter.out
	cp build/crossings/transmitter.out build/crossings/transmitter/signoff.out
	PYTHONPATH=python $(PYTHON) -m quoin_pulse.crossings report doc/crossings.md --blocks build/crossings/blocks \
	    --transmitter build/crossings/transmitter --benches $(CROSSING_BENCHES)

# the datasheet plots, from the run folders of the last make test
RUNS := build/signoff/quoin_pulse/spec

plots:
	@test -s $(RUNS)/tx_prbs/typ/tx_prbs.dat || { echo "make plots: run make test first"; exit 1; }
	cd python && ../$(PYTHON) -m quoin_pulse.plots ../$(RUNS)/tx_prbs/typ ../doc/plots/pulses_typ.png
	cd python && ../$(PYTHON) -m quoin_pulse.datasheet_plots --out ../doc/plots \
	    --pulses $(CORNERS:%=../$(RUNS)/tx_prbs/%) --record ../$(RUNS)/psd/typ/model_prbs.rec \
	    --s11 $(CORNERS:%=../$(RUNS)/tx_s11/%) --flip ../$(RUNS)/tx_flip/slow

# the drawn core: GDS, then DRC, LVS, extraction and core_pulse on the extraction,
# then the transmitter benches at typical on the merged extraction, and the plot
PLOT_LAYOUT = klayout -zz -r layout/plot_layout.py -rd gds=build/layout/qp_core.gds -rd png=doc/plots/core_layout.png

layout: all
	signoff run -j $(JOBS) signoff/qp_core.toml
	signoff sim -j $(JOBS) $(CONFIG) tx_prbs tx_s11 tx_sym --corner typ --samples 10
	$(PLOT_LAYOUT)

doc/plots/core_layout.png: build/layout/qp_core.gds layout/plot_layout.py
	$(PLOT_LAYOUT)

# real-number model and its spectrum at one corner (CORNER=typ, slow or fast)
CORNER ?= typ

model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

psd: all
	signoff sim $(CONFIG) psd --corner $(CORNER)

# qp_logic through the stock OpenROAD flow; rewrites the benches' bridge delays from it
flow:
	bash flow/run.sh --update

clean:
	rm -rf build
