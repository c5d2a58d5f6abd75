# ---------------------------------------------------------------------------
# Makefile   ennfrac runs and tests
# ---------------------------------------------------------------------------
CONFIG  := signoff/ennfrac.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
KPYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := enf_gilbert enf_ppf

.PHONY: all function test pytest signoff layout crossings sweep plots datasheet-benches datasheet-runs datasheet-plots clean

# function bench at the typical corner; its run folder stays out of
# build/signoff, whose ngspice logs cpu_table counts as the sign-off's
all: function

function: layout
	signoff sim $(CONFIG) function --corner tt --out build/function

# the README's test command, run by CI; the CPU table comes last, with the
# estimate for two cores from the CPU time of all that ran
test:
	$(PYTHON) benches/cpu_table.py --run build/signoff -- $(MAKE) --no-print-directory pytest signoff CPU_TABLE=no

pytest:
	$(PYTHON) -m pytest -q enfmeas layout/tests benches/tests

# every configuration in signoff/, on the layouts that they name
signoff: layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	if [ "$(CPU_TABLE)" != no ]; then \
	    echo "---- ngspice CPU time (benches/cpu_table.py) ----"; \
	    $(PYTHON) benches/cpu_table.py build/signoff || status=1; \
	fi; \
	exit $$status

# drawn blocks: Magic writes the GDS, gds_post.py adds the rppd markers;
# the filter's extraction loses its couplings under 0.3 fF to ground
layout: $(DRAWN:%=build/layout/%.gds) build/extracted/enf_ppf.grounded.spice

build/extracted/enf_ppf.grounded.spice: build/layout/enf_ppf.gds layout/ground_coupling.py
	signoff extract signoff/enf_ppf.toml enf_ppf
	$(PYTHON) layout/ground_coupling.py 0.3e-15 build/extracted/enf_ppf.spice $@

build/layout/%.gds: layout/%.tcl layout/gds_post.py spice/%.spice
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.magic.log 2>&1 < /dev/null || (tail -20 build/layout/$*.magic.log; exit 1)
	test -s $@ || (tail -20 build/layout/$*.magic.log; echo "layout: $@ was not written"; exit 1)
	$(KPYTHON) layout/gds_post.py $@

# block benches and stress at the crossings of the ranges, outside CI
CROSS := benches/crossings.toml
crossings: layout
	rm -rf build/crossings
	signoff sim $(CROSS) blk_frontend blk_mixer blk_divider blk_outbuf function --out build/crossings/blocks
	signoff sim $(CROSS) stress --out build/crossings/stress
	$(PYTHON) benches/crossings_table.py build/crossings $$(git rev-parse --short HEAD) > doc/crossings.md

# the model over both ranges in 50 MHz steps, outside CI
sweep: layout
	rm -rf build/sweep
	signoff sim benches/sweep.toml sweep --out build/sweep
	$(PYTHON) benches/sweep_table.py build/sweep $$(git rev-parse --short HEAD)

# least input power that divides over both ranges at tt, outside CI; the
# curve is written even when a trial crashed, and the target then fails
SENSITIVITY_CIRCUIT ?=
.PHONY: sensitivity
sensitivity: layout
	rm -rf build/sensitivity
	status=0; signoff sim benches/sensitivity.toml sensitivity --out build/sensitivity -j 1 || status=1; \
	$(PYTHON) benches/sensitivity.py --publish build/sensitivity --circuit "$(SENSITIVITY_CIRCUIT)" || status=1; \
	exit $$status

# the spurs bench on 30 mismatch samples at tt, 9.2 GHz, extracted core, outside CI
.PHONY: mismatch
mismatch: layout
	rm -rf build/mismatch
	signoff sim $(CONFIG) spurs --corner tt --at point=high9.2 --samples 30 --out build/mismatch -j $(JOBS)
	$(PYTHON) benches/mismatch_table.py build/mismatch $$(git rev-parse --short HEAD)

# datasheet curves, outside CI: return loss and noise at the three corners,
# then the typical spurs and startup runs whose tables the plots read
DATASHEET := benches/datasheet.toml
JOBS      ?= 2
datasheet-benches: layout
	signoff sim $(DATASHEET) return_loss noise --out build/datasheet -j $(JOBS)

datasheet-runs: layout
	signoff sim $(CONFIG) spurs --corner tt --at point=low4.5 --samples 0 --out build/datasheet-runs/spurs_low -j 1
	signoff sim $(CONFIG) spurs --corner tt --at point=high9.2 --samples 0 --out build/datasheet-runs/spurs_high -j 1
	signoff sim $(CONFIG) startup --corner tt --at setting=low4.5_i0q7 --out build/datasheet-runs/startup -j 1

# doc/sweep.csv comes from the tuning sweep, values.csv from `make signoff`
datasheet-plots:
	$(PYTHON) benches/datasheet_plots.py --out doc/plots \
	    --return-loss build/datasheet \
	    --spurs build/datasheet-runs/spurs_low build/datasheet-runs/spurs_high \
	    --startup build/datasheet-runs/startup \
	    --sweep doc/sweep.csv --values build/signoff/ennfrac/spec/values.csv

# layout views for the docs
plots: $(DRAWN:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/layout/%.gds layout/plot_layout.py
	mkdir -p doc/plots
	$(KPYTHON) layout/plot_layout.py $< $@

clean:
	rm -rf build
