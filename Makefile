# Bulcom: build everything from source, run the sign-off.
# Every target says whether its figures come from the model, the schematic
# or an extracted layout.

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard cells/*.cir)))
SCH       := $(CELLS:%=xschem/%.sch)
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
export TMPDIR := /tmp

.PHONY: all schematics netlists seq check-schematics unit test signoff func crossings toggle kitrules clean
all: netlists seq

# Leaf cells: the device table in cells/ is written out as an xschem sheet
# (committed), which xschem then netlists headless (built, not committed).
schematics: $(SCH)
xschem/%.sch: cells/%.cir tools/mksch.py
	python3 tools/mksch.py $< $@

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	cd $(@D) && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@echo "$@: schematic netlist of $*"

# The committed sheets must be what the generator writes from cells/.
check-schematics:
	@mkdir -p build/sch && for c in $(CELLS); do python3 tools/mksch.py cells/$$c.cir build/sch/$$c.sch && \
	  cmp -s build/sch/$$c.sch xschem/$$c.sch || { echo "xschem/$$c.sch is stale: make schematics"; exit 1; }; done
	@echo "schematics: every sheet matches its device table"

include syn/seq.mk

# Own measurement code: known answers (python3 standard library only; the
# kit rule tests run tools/kitrules.py through $(PYTHON_EXE), which has klayout).
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The main job: the function bench at typical (figures from the schematic).
func: all
	@echo "func_fast at tt: figures from the schematic (transistor-level slicer and sequencer)"
	signoff sim signoff/bulcom.toml func_fast --corner tt

# The sign-off: every configuration in signoff/, whole. Only SIGNOFF PASS is
# signed off; SIGNOFF OPEN means all that failed is on signoff/pending.
signoff: all
	@echo "sign-off: figures from the schematic netlists (no block is drawn yet)"
	@rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) rc=1;; esac; done; \
	echo "== signoff/pending (figures not yet met, parts not yet built)"; cat signoff/pending; exit $$rc

# Outside CI: each block's shortest bench at the crossings of the corner
# ranges, one run after another (they share one folder a bench). The log
# is build/crossings.log; doc/crossings.md records what it gave.
CROSSINGS := ss_cold ff_hot_low ss_hot_high ss_mos_bcs_rc ff_mos_wcs_rc
CROSSING_BENCHES ?= g0 stb noise phases bulk_fast bulk_slow func_fast
crossings: all
	@echo "crossings: figures from the schematic netlists (no block is drawn yet)"
	@rm -f build/crossings.log; for b in $(CROSSING_BENCHES); do for c in $(CROSSINGS); do \
	  echo "== $$b at $$c" | tee -a build/crossings.log; \
	  signoff sim crossings/bulcom.toml $$b --corner $$c 2>&1 | tee -a build/crossings.log | tail -n 3; \
	done; done

# Outside CI: the speed pin toggled after lock, both ways (design review
# DR15), at tt; the two runs in parallel, each with its own folder. The log
# is build/toggle.log.
toggle: all
	@echo "toggle: figures from the schematic netlists (no block is drawn yet)"
	@rm -f build/toggle-*.log; for b in speed_down speed_up; do \
	  signoff sim toggle/bulcom.toml $$b --corner tt > build/toggle-$$b.log 2>&1 & done; wait; \
	  cat build/toggle-*.log > build/toggle.log; grep -h " tt: " build/toggle.log

# LU.b and the wide-line space on the drawn core and replica. A layout not
# yet drawn fails here: this target never passes on what it did not measure.
KITRULES_GDS := build/gds/core.gds build/gds/replica.gds
kitrules:
	@echo "kitrules: figures from the drawn layouts (LU.b, wide-line space)"
	@rc=0; for g in $(KITRULES_GDS); do \
	  if [ ! -f $$g ]; then echo "kitrules: $$g is missing: draw the layout first"; rc=2; continue; fi; \
	  echo "== $$g"; $(PYTHON_EXE) tools/kitrules.py $$g $$(basename $$g .gds) || rc=1; \
	done; exit $$rc

# What .ci/run calls.
test: check-schematics unit signoff

clean:
	rm -rf build
