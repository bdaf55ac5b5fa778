# ---------------------------------------------------------------------------
# Makefile    netlists, controller build, checks and sign-off
# ---------------------------------------------------------------------------

CELLS    := bias preamp trimdac stage2 buffer testswitch wake
BENCHES  := function delay commonmode supply inputs ripple rippleod source trimrange hysteresis edges standby enable glitch search trim model controllerreset controllerbench flow
LAYOUTS  := $(basename $(notdir $(wildcard layout/*.tcl)))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SHELL    := /bin/bash
PYTHON   ?= python3
PYTHON_EXE ?= python3
XSCHEM   ?= xschem
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
MAGIC    ?= magic

KIT_SYMBOLS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/sg13g2_pr/,\
                 sg13_lv_nmos.sym sg13_lv_pmos.sym rppd.sym cap_cmim.sym)
NETLISTS    := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics layout rules plots check test crossings ramp clean $(BENCHES)
.DELETE_ON_ERROR:

all: $(NETLISTS) build/trim_controller.vvp layout

# ---------------------------------------------------------------------------
# Schematics and netlists
# ---------------------------------------------------------------------------
# The leaf schematics are drawn by hand in xschem, except the trim DAC,
# whose array xschem/trimdac.py types out. Its output is committed, so only
# this target writes it again.

schematics:
	$(PYTHON) xschem/trimdac.py

# xschem still writes a netlist when it exits 10 on an unconnected pin, so
# the netlist is deleted on any non-zero exit. xschem also fails where HOME
# does not exist yet, so $HOME/.xschem is made first.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(KIT_SYMBOLS)
	@mkdir -p $(@D) "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(@D) $< || { status=$$?; rm -f $@; echo "xschem exited $$status on $<" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Each drawn block is a Magic Tcl script that writes its GDS into the
# folder it runs in. Magic exits 0 after most script errors, so the log is
# searched as well and the GDS is deleted on any error.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	    || { echo "magic failed on $< (see $(@D)/$*.log)" >&2; exit 1; }
	@if grep -E -i -q '^error|error while|invalid command' $(@D)/$*.log || [ ! -s $@ ]; then \
	    rm -f $@; echo "magic did not write a clean $@ (see $(@D)/$*.log)" >&2; exit 1; fi

# LU.b and wide-metal spacing, measured by the project's own script

rules: layout
	bash benches/rules.sh $(LAYOUTS:%=build/layout/%.gds)

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
# The pictures are committed, so only this target redraws them. The layout
# pictures need the Python that holds the klayout module, and the schematic
# pictures need ImageMagick. The datasheet curves are drawn from the logs
# of the last signoff run of signoff/riobulkcomp.toml (make test).

PICTURES := preamp stage2

plots: $(LAYOUTS:%=doc/%_layout.png) $(PICTURES:%=doc/%_schematic.png)
	$(PYTHON) doc/plots.py

doc/%_layout.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

doc/%_schematic.png: xschem/%.sch xschem/picture.py xschem/xschemrc $(KIT_SYMBOLS)
	$(PYTHON) xschem/picture.py $* $@

# ---------------------------------------------------------------------------
# Trim controller
# ---------------------------------------------------------------------------

build/trim_controller.vvp: rtl/trim_controller.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

check: $(NETLISTS)
	$(PYTHON) xschem/trimdac.py --check
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# ---------------------------------------------------------------------------
# Benches at the typical corner
# ---------------------------------------------------------------------------

$(BENCHES): all
	$(SIGNOFF) sim signoff/riobulkcomp.toml $@ --corner typ

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# The shortest bench of each block at the corners of crossings/crossings.toml,
# run off CI. The figures go in the design notes, failures too.

CROSSINGS        := ff_hot_low,sf_cold_low,fs_cold_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_hot
CROSSING_BENCHES := delay commonmode trimrange inputs ripple supply function standby enable glitch

crossings: all
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings

# ---------------------------------------------------------------------------
# Full hysteresis ramps
# ---------------------------------------------------------------------------
# 1 mV/us up and down through both trips at each HYST setting, with the
# ripple and the input noise, run off CI. The edge counts go in the design
# notes.

ramp: all
	$(SIGNOFF) sim long/ramp.toml ramp --corner typ --at hyst=0,1,2,3 -j 4 --out build/ramp

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
# Every configuration is run before the verdict, so one failure does not
# hide another. Exit 1 or 2 (FAIL or ERROR) fails the target.

test: all check
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/logs; \
	failed=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config 2>&1 | tee build/logs/$$name.signoff.log; \
	    status=$${PIPESTATUS[0]}; \
	    verdict=$$(tail -n 1 build/logs/$$name.signoff.log); \
	    case "$$verdict" in "SIGNOFF FAIL"*|"SIGNOFF ERROR"*) status=1;; esac; \
	    if [ $$status -ne 0 ]; then failed="$$failed $$name"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed" >&2; exit 1; fi

# ---------------------------------------------------------------------------
# Clean
# ---------------------------------------------------------------------------

clean:
	rm -rf build
