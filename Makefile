# ---------------------------------------------------------------------------
# Makefile : netlists, tests, benches and sign-off for TRESQ
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  ?= signoff/tresq.toml
BENCH   ?= ringdown
CORNER  ?= tt
NETDIR  := build/netlist
LEAVES  := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: netlist rtl build test sim crossings tone trim-codes extracted signoff ci clean layout lvs-netlist layout-png plots

# ---- netlists from xschem -------------------------------------------------
netlist: $(addprefix $(NETDIR)/,$(addsuffix .spice,$(LEAVES))) $(NETDIR)/levels_probe.spice $(NETDIR)/amp_probe.spice

$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETDIR) -N $*.full.spice $<
	awk '{print} /^\.ends/{exit}' $(NETDIR)/$*.full.spice > $@
	@grep -q '^\.ends' $@

# ---- loop-break copies for benches/regulators.sp --------------------------------
$(NETDIR)/levels_probe.spice: $(NETDIR)/levels.spice tresq/probe.py
	$(PYTHON) -m tresq.probe $< XM7 1 > $@.tmp && mv $@.tmp $@

$(NETDIR)/amp_probe.spice: $(NETDIR)/amp.spice tresq/probe.py
	$(PYTHON) -m tresq.probe $< XM11 1 > $@.tmp && mv $@.tmp $@

# ---- sequencer for d_cosim ----------------------------------------------------
# The benches simulate the sequencer inside a wrapper that holds each input
# through x, so that p1 reaches it as one edge a period.
rtl: build/rtl/seq_cosim.vvp

build/rtl/seq_cosim.vvp: benches/include/seq_cosim.sv rtl/seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build: netlist rtl layout

# ---- Python tests ----------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ---- one bench at one corner -----------------------------------------------
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# ---- block benches at the crossing corners ------------------------------------
# One corner at a time on one core. signoff sim exits 1 on a missed row too, so
# the summary decides: a row with no figure fails the target, a miss is listed.
CROSSINGS        := ff_low_hot sf_cold fs_cold ss_passive_low ff_passive_high
CROSSING_BENCHES := amp_dc escape regulators startup sw_ron clkgen

crossings: build
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim flow/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 1 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo "$$corner: signoff sim exit $$?, log build/crossings/$$corner.log"; \
	done
	$(PYTHON) flow/crossings/summary.py build/crossings $(CROSSINGS) > build/crossings/summary.md
	@cat build/crossings/summary.md

# ---- tone at the specified fp ------------------------------------------------------
# One whole-filter run of about 20 us at one corner, recorded in the datasheet.
tone: build
	signoff sim flow/tone/tone.toml tone --corner $(CORNER) --samples 0 --out build/tone/$(CORNER)

# ---- ring-downs at trim codes 0, 16 and 31 -----------------------------------------
# Three whole-filter runs of about 15 CPU-minutes each at tt, one core each,
# side by side. Recorded in the datasheet.
TRIM_CODES := 0 16 31

trim-codes: build
	@rm -rf build/trim-codes && mkdir -p build/trim-codes
	@for code in $(TRIM_CODES); do \
	  ( signoff sim flow/trim/trim.toml code --corner tt_code$$code --samples 0 -j 1 \
	      --out build/trim-codes/code$$code > build/trim-codes/code$$code.log 2>&1; \
	    echo "code $$code: signoff sim exit $$?" ) & \
	done; wait
	@grep -h '^code tt_code' build/trim-codes/code*.log

# ---- ring-down with the extracted Ki core ----------------------------------------
# One whole-filter run of about 14 CPU-minutes at one corner, recorded in the README.
extracted: build layout
	signoff sim flow/extracted/extracted.toml ringdown --corner $(CORNER) --samples 0 --out build/extracted/$(CORNER)

# ---- whole sign-off ----------------------------------------------------------
# Every configuration runs, side by side (the Ki core's few short runs beside
# the filter's long ones), each into its own log, printed in turn once all have
# ended. The target fails at the end if any failed.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Runs that signoff keeps going at once, for the filter and for the Ki core.
# Each run has one thread. The filter gets sixteen, so that the four
# trim chains, its longest runs after the ring-downs, start beside them instead
# of after them. signoff gives each of the three planted faults a third, which
# lets the model fault run its four corners at once.
SIGNOFF_JOBS ?= 16
SIGNOFF_JOBS_KI_CORE ?= 1

signoff: build
	@mkdir -p build/logs && rm -f build/logs/signoff_*.rc build/logs/signoff_*.log
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$(SIGNOFF_JOBS); [ "$$name" = ki_core ] && jobs=$(SIGNOFF_JOBS_KI_CORE); \
	  ( signoff run -j $$jobs $$config > build/logs/signoff_$$name.log 2>&1; \
	    echo $$? > build/logs/signoff_$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config ===="; \
	  cat build/logs/signoff_$$name.log; \
	  rc=$$(cat build/logs/signoff_$$name.rc 2>/dev/null || echo missing); \
	  echo "==== signoff run $$config: exit $$rc ===="; \
	  [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

# ---- the test command of CI --------------------------------------------------
ci: build
	@echo "==== signoff/pending: figures and parts not met yet ===="
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

# ---- ki_core layout ------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ki_core.gds $(NETDIR)/ki_core_lvs.spice build/layout/ki_core_pex.spice

build/layout/ki_core.gds: layout/ki_core.tcl $(NETDIR)/ki_core.spice $(NETDIR)/amp.spice $(NETDIR)/sw.spice $(NETDIR)/swb.spice
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/ki_core.tcl < /dev/null > ki_core.log 2>&1 || { tail -20 ki_core.log; exit 1; }
	@grep -q '^ki_core:' build/layout/ki_core.log || { tail -20 build/layout/ki_core.log; exit 1; }

# Magic's extraction of the drawn core, with each transistor's fingers merged
# into one device for the whole-filter benches (layout/ki_core_pex.py).
build/layout/ki_core_pex.spice: build/layout/ki_core.gds $(NETDIR)/ki_core_lvs.spice layout/ki_core_pex.py
	signoff extract signoff/ki_core.toml ki_core > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/ki_core_pex.py build/extracted/ki_core.spice $@

# LVS reference: the xschem netlist without its estimated wire loads (Cp*),
# which stand for wiring that the layout draws, followed by the leaf cells.
lvs-netlist: $(NETDIR)/ki_core_lvs.spice

$(NETDIR)/ki_core_lvs.spice: $(NETDIR)/ki_core.spice $(NETDIR)/amp.spice $(NETDIR)/sw.spice $(NETDIR)/swb.spice
	grep -v '^Cp[0-9]' $< > $@.tmp
	cat $(NETDIR)/amp.spice $(NETDIR)/sw.spice $(NETDIR)/swb.spice >> $@.tmp
	mv $@.tmp $@

# ---- layout picture for the datasheet ----------------------------------------
layout-png: doc/ki_core_layout.png

doc/ki_core_layout.png: build/layout/ki_core.gds layout/ki_core_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/ki_core_png.py

# ---- datasheet curves from a sign-off run ---------------------------------------
# Needs matplotlib (pip install '.[plots]'). The trim bench's own tone marks the
# response unless TONE_RUN names the folder of `make tone`. build/trim-codes is
# marked on the trim curve when it exists, and PARAMETERS (JSON) replaces the
# model's nominal parameters.
RUN        ?= build/signoff/tresq
FIGURES    ?= ringdown,response,trim,loop_gain
CODES_RUN  ?= $(wildcard build/trim-codes)
TONE_RUN   ?=
PARAMETERS ?=

plots:
	$(PYTHON) tools/datasheet_plots.py --out doc --figures $(FIGURES) \
	  --ringdown $(RUN)/spec/ringdown/tt --loop $(RUN)/spec/amp_loop/tt --trim $(RUN)/spec/trim/tt \
	  $(if $(CODES_RUN),--codes $(CODES_RUN)) $(if $(TONE_RUN),--tone $(TONE_RUN)) \
	  $(if $(PARAMETERS),--parameters $(PARAMETERS))
