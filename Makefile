# CABO build and runs
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := cabo_pair cabo_varactor cabo_bank cabo_bias cabo_tap cabo_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/cabo.toml
CORES ?= $(shell nproc)
comma := ,
BAND ?= 3
VTUNE ?= 0.6

.PHONY: all netlists gds extracted typ corners crossings wiring openloop pushing test signoff layout model diffusion datasheet clean
all: netlists gds
netlists: $(NETLISTS) build/cabo_core.spice

# schematic of the drawn core for its own configuration: the leaves under spice/cabo_core.sp
build/cabo_core.spice: $(NETLISTS) spice/cabo_core.sp
	cat $(filter-out build/xschem/cabo_buffer.spice,$(NETLISTS)) spice/cabo_core.sp > $@

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit line
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -qi 'error\|not found' build/xschem/$*.log || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# drawn core: Magic places and wires the kit's devices; the script quits only at its end.
# The kit's PCell library writes and deletes a fixed file name in the temporary folder, so
# two builds at once (sign-off's fault copies) would race: each build gets a folder of its own.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
gds: build/layout/cabo_core.gds
build/layout/cabo_core.gds: layout/cabo_core.tcl
	@mkdir -p build/layout build/tmp; rm -f $@
	TMPDIR=$(CURDIR)/build/tmp $(MAGIC) layout/cabo_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# Magic's extraction and LVS of the drawn core, with each MOS's fingers merged for the benches
EXTRACTED := build/extracted/cabo_core_merged.spice
extracted: $(EXTRACTED)
$(EXTRACTED): $(NETLISTS) build/cabo_core.spice build/layout/cabo_core.gds layout/extract.toml layout/merge_fingers.py
	signoff extract layout/extract.toml cabo_core
	python3 layout/merge_fingers.py build/extracted/cabo_core.spice $@

# the transient at tt on the extracted core, and the layout's picture. signoff sim exits non-zero
# on a missed row too, so its exit alone does not fail the target: a missed row is printed, and
# only a row that was not measured (a case that did not run) fails it.
layout: extracted
	@mkdir -p build/runs; status=0; signoff sim $(CONFIG) tran --corner tt --samples 0 --out build/runs/layout -j $(CORES) > build/runs/layout.log 2>&1 || status=$$?; \
	test -f build/runs/layout/spec/table.md || { tail -20 build/runs/layout.log; exit 1; }; \
	cat build/runs/layout/spec/table.md; \
	unmeasured=$$(awk -F'|' 'NR > 2 && $$9 !~ /^ *(met|missed)/' build/runs/layout/spec/table.md); \
	if [ $$status -ne 0 ] && [ -n "$$unmeasured" ]; then tail -20 build/runs/layout.log; echo "make layout: the tran bench exited $$status with a row not measured"; exit 1; fi
	$(PYTHON_EXE) layout/picture.py build/layout/cabo_core.gds doc/layout.png

# whole VCO at typical alone: start-up, frequency and output level
TYP_ROWS := 'oscillates in band, band code 3, mid-tune, typical|Enable edge|weaker side into 50 ohm, band code'
typ: netlists $(EXTRACTED)
	@mkdir -p build/runs; signoff sim $(CONFIG) tran --corner tt --at band=$(BAND) --at vdd=1.2 --at temp=27 --samples 0 --out build/runs/typ -j $(CORES) > build/runs/typ.log 2>&1; \
	test -f build/runs/typ/spec/table.md || { tail -20 build/runs/typ.log; exit 1; }
	@head -2 build/runs/typ/spec/table.md; grep -E $(TYP_ROWS) build/runs/typ/spec/table.md
	@test $$(grep -E $(TYP_ROWS) build/runs/typ/spec/table.md | grep -c '| met') -eq 3 || { echo "make typ: a row above is not met (signoff's status)"; exit 1; }

# transients and open-loop sweeps at every corner
corners: netlists $(EXTRACTED)
	signoff sim $(CONFIG) tran openloop --corner tt,ss_cold,ff_hot --samples 0 --out build/runs/corners -j $(CORES)

# each block's shortest bench at the crossings the ranges allow: ss at 85 C, ff at -40 C and 1.08 V
CROSSING_BENCHES := bias stability buffer tank openloop
crossings: netlists $(EXTRACTED)
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at temp=85 --samples 0 --out build/runs/ss_hot -j $(CORES)
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at temp=-40 --at vdd=1.08 --samples 0 --out build/runs/ff_cold -j $(CORES)

# the estimated wiring that the extraction cannot see, put into copies of one corner's decks.
# signoff sim exits non-zero on a missed row, which is no reason to stop here; the rerun
# fails on any case that has no deck or whose post step fails.
CORNER ?= ss_cold
wiring: netlists $(EXTRACTED)
	@mkdir -p build/runs
	signoff sim $(CONFIG) openloop tran model --corner $(CORNER) --samples 0 --out build/runs/wiring_$(CORNER) -j $(CORES) > build/runs/wiring_$(CORNER).log 2>&1 || true
	set -o pipefail; python3 layout/wiring.py rerun build/runs/wiring_$(CORNER) $(CORES) | tee build/runs/wiring_$(CORNER).md

# open-loop figures of one band code at typical, a row per case (a missed row is no failure here)
openloop: netlists $(EXTRACTED)
	@mkdir -p build/runs; signoff sim $(CONFIG) openloop --corner tt --samples 0 --out build/runs/openloop -j $(CORES) > build/runs/openloop.log 2>&1; \
	test -d build/runs/openloop/spec/openloop || { tail -20 build/runs/openloop.log; exit 1; }
	@python3 -m cabo.report openloop build/runs/openloop $(BAND)

# frequency at both supply ends
pushing: netlists $(EXTRACTED)
	signoff sim $(CONFIG) pushing --corner tt --at vtune=$(VTUNE) --out build/runs/pushing -j $(CORES)

test:
	python3 -m pytest -q tests

signoff: extracted
	signoff run $(CONFIG) -j $(CORES)

# the model bench at one corner or several (CORNER=tt,ss_cold,ff_hot), its table and tuning curves
model: CORNER = tt
model: netlists $(EXTRACTED)
	@mkdir -p build/runs; rm -rf build/runs/model
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/runs/model -j $(CORES) > build/runs/model.log 2>&1 || true
	@for corner in $(subst $(comma), ,$(CORNER)); do \
		test -f build/runs/model/spec/model/$$corner/model.json || { tail -20 build/runs/model.log; echo "make model: no model at $$corner"; exit 1; }; \
		python3 -m cabo.modelbench table build/runs/model/spec/model/$$corner/model.json || exit 1; \
		python3 -m cabo.modelbench curves build/runs/model/spec/model/$$corner/model.json > build/runs/model/curves_$$corner.md || exit 1; \
		echo "tuning curves in twentieths of VDD: build/runs/model/curves_$$corner.md"; \
	done

# phase diffusion of the whole VCO at the model's worst point at tt, under a white current of
# known density across the tank, against the model's Leeson form for the same current
SEEDS ?= 6
diffusion: netlists $(EXTRACTED)
	test -f build/runs/model/spec/model/tt/model.json || $(MAKE) model
	@rm -rf build/runs/diffusion; mkdir -p build/runs/diffusion
	set -o pipefail; python3 -m cabo.diffusion build/runs/model/spec/model/tt build/runs/diffusion --seeds $(SEEDS) --jobs $(CORES) | tee build/runs/diffusion.md

# doc/datasheet.md and its plots from the last sign-off run; a fresh clone runs sign-off first.
# SOURCE names the run in the header, e.g. SOURCE="CI run of commit abc1234, 8 cores, 600 s".
RUN ?= build/signoff/cabo
SOURCE ?=
datasheet: $(RUN)/report.json
	python3 -m cabo.datasheet $(RUN) $(if $(SOURCE),--source "$(SOURCE)")

# sign-off exits non-zero on a missed row, and its report still makes a datasheet
build/signoff/cabo/report.json:
	$(MAKE) signoff || test -f $@

clean:
	rm -rf build
