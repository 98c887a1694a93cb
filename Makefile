CONFIG := signoff/dayexcite.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
BLOCKS := nmirror nbias pcore control
BENCHES := function pins compliance match settle noise rout startup stability margin supply release trim model
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
MODEL_RUN := build/signoff/dayexcite.sim.model/spec/model
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: wired wires sim check compliance range match crossings release pulse share model predict layout lef picture centroid plots datasheet

space := $(subst ,, )
comma := ,

# A record must show every block extracted in each of its runs, and no row, figure or run that
# failed, because signoff sim exits 0 when a run fails.
define extracted
test "$$(grep -c '^Not a sign-off. Configured netlists;' $(1))" = $(2)
! grep -n '^Not a sign-off. Schematic of ' $(1)
! grep -n -E '^row ' $(1) | grep -v ', met: '
! grep -n -E 'ngspice: |post: |runs failed|not measured' $(1)
endef

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

sim: $(PYTHON) layout
	printf '%s\n' $(BENCHES) | xargs -P 4 -I {} signoff sim $(CONFIG) {} --corner tt --samples 0
	$(PYTHON) -m dayexcite.results $(foreach bench,$(BENCHES),build/signoff/dayexcite.sim.$(bench)/spec/values.csv)

check: $(PYTHON)
	$(PYTHON) -m pytest -q
	$(MAKE) layout
	$(MAKE) centroid
	for block in $(BLOCKS) dayexcite_top; do signoff run signoff/$$block.toml || exit 1; done
	$(MAKE) wired
	signoff run $(CONFIG)
	$(PYTHON) -m dayexcite.convergence $(addprefix build/signoff/,$(BLOCKS) dayexcite_top) build/signoff/dayexcite --no-transient trim
	$(PYTHON) -m dayexcite.datasheet --output build/electrical.rst
	@echo "signoff/pending:"
	@cat signoff/pending

compliance: layout $(PYTHON)
	mkdir -p results
	{ echo "Written by make compliance with signoff sim of $(CONFIG) at each corner, every block extracted from its layout. Do not edit."; \
	  signoff sim $(CONFIG) compliance --corner $(subst $(space),$(comma),$(CORNERS)) -j 2; } 2>&1 | tee results/compliance.txt
	$(call extracted,results/compliance.txt,1)

range: $(PYTHON) layout
	mkdir -p results
	{ echo "Written by make range with signoff sim of $(CONFIG) at each corner, every block extracted from its layout. Do not edit."; \
	  signoff sim $(CONFIG) settle --corner $(subst $(space),$(comma),$(CORNERS)) -j 2; } 2>&1 | tee results/range.txt
	$(call extracted,results/range.txt,1)

match: $(PYTHON)
	mkdir -p results
	{ echo "Written by make match with signoff sim --schematic of $(CONFIG), 200 fixed-seed mismatch samples at tt on the schematic, as the specification asks. Do not edit."; \
	  signoff sim $(CONFIG) match --corner tt --samples 200 --schematic -j 4; } 2>&1 | tee results/match.txt
	! grep -n -E '^row ' results/match.txt | grep -v ', met on '
	! grep -n -E 'ngspice: |post: |runs failed|not measured' results/match.txt
	grep -q -E ' iout_high_ua=[^ ]+\(sigma [^ ]+\), ratio=[^ ]+\(sigma [^ ]+\)$$' results/match.txt

crossings: layout $(PYTHON)
	$(PYTHON) -m dayexcite.crossings --config crossings/dayexcite.toml --record results/crossings.txt

release: layout $(PYTHON)
	mkdir -p results
	{ echo "Written by make release with signoff sim of $(CONFIG) at each corner, every block extracted from its layout. Power-down is released in the high range and then in the low range into 10 kOhm parallel to 50 pF, iout is the pin current and vout the load voltage. vcn_v is the NMOS cascode bias when live and vcn_trip_v its level where the detector in control let the pg pull-up go. Do not edit."; \
	  signoff sim $(CONFIG) release --corner $(subst $(space),$(comma),$(CORNERS)) -j 4; } 2>&1 | tee results/release.txt
	$(call extracted,results/release.txt,1)
	test "$$(grep -c -E '^release [a-z_]+: .*vcn_margin_v=.*iout_overshoot_high_pct=.*iout_settle_high_us=.*vout_overshoot_high_pct=.*vout_settle_high_us=.*iout_overshoot_low_pct=.*iout_settle_low_us=.*vout_overshoot_low_pct=.*vout_settle_low_us=' results/release.txt)" = 5

pulse: layout $(PYTHON)
	mkdir -p results
	{ echo "Written by make pulse with signoff sim of $(CONFIG) at each corner, every block extracted from its layout. A 50 ns pulse on pd through 1 kOhm with 5 ns edges turns the source off, first in the low range and then in the high range, into 10 kOhm parallel to 50 pF. iout_settle_us is the time from the pulse's start to the pin current back within 0.1% of its settled value for good, iout_least_ua the least pin current until then and iout_off_us how long it stays under 1% of that value. Do not edit."; \
	  signoff sim $(CONFIG) pulse --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2; } 2>&1 | tee results/pulse.txt
	$(call extracted,results/pulse.txt,1)
	test "$$(grep -c -E '^pulse [a-z_]+: .*iout_settle_low_us=.*iout_least_low_ua=.*iout_off_low_us=.*iout_settle_high_us=.*iout_least_high_ua=.*iout_off_high_us=.*iout_settle_us=' results/pulse.txt)" = 5

share: layout $(PYTHON)
	mkdir -p results
	{ echo "Written by make share with signoff sim of signoff/share.toml at tt, every block extracted from its layout. Each block's vdd port has its own zero-volt source off the supply, read at an operating point in each range with the output at 1.0 V. The reference has a supply of its own and stays out. supply_ua is the whole supply current, which the four add up to, and overhead_ua that less the output current. Do not edit."; \
	  signoff sim signoff/share.toml share --corner tt --samples 0; } 2>&1 | tee results/share.txt
	$(call extracted,results/share.txt,1)
	test "$$(grep -c -E '^share tt: .*nmirror_low_ua=.*nbias_low_ua=.*pcore_low_ua=.*control_low_ua=.*iout_low_ua=.*supply_low_ua=.*overhead_low_ua=.*nmirror_high_ua=.*nbias_high_ua=.*pcore_high_ua=.*control_high_ua=.*iout_high_ua=.*supply_high_ua=.*overhead_high_ua=' results/share.txt)" = 1

model: layout $(PYTHON)
	mkdir -p results
	{ echo "Written by make model with signoff sim of $(CONFIG) at each corner, every block extracted from its layout. Each corner's fitted parameters follow the runs. Do not edit."; \
	  signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 2 && \
	  $(PYTHON) -m dayexcite.model_bench --show $(foreach corner,$(CORNERS),build/signoff/dayexcite.sim.model/spec/model/$(corner)/model.json); } 2>&1 | tee results/model.txt
	$(call extracted,results/model.txt,1)
	test "$$(grep -c '^parameters ' results/model.txt)" = 5

# The benches' top level, with the load of every net between blocks taken from the extracted
# netlists that the sign-off runs of the blocks and the assembly leave. make check builds it
# after those runs, and the main configuration holds benches/wired.spice equal to it.
WIRED := build/wired/wired.spice
WIRED_RUN := the extracted netlists of the blocks' and the assembly's sign-off runs

wired: $(PYTHON)
	$(PYTHON) -m dayexcite.wires --top build/signoff/dayexcite_top/netlists/dayexcite.spice \
	    --blocks 'build/signoff/{block}/netlists/{block}.spice' --run "$(WIRED_RUN)" --output $(WIRED)

# the committed copy, renewed after a change to a block or the assembly
wires: layout $(PYTHON)
	for block in $(BLOCKS) dayexcite_top; do signoff run signoff/$$block.toml --only pex || exit 1; done
	$(MAKE) wired
	cp $(WIRED) benches/wired.spice

predict: $(PYTHON)
	$(PYTHON) -m dayexcite.predict $(MODEL_RUN) --record results/predictions.txt --plots doc

# Magic warns once for each finger whose source and drain are one net (the dummies, and
# control's release capacitor), and a block's script says how many it draws. Any other count
# means an unexpected warning.
WARNINGS_pcore := 360
WARNINGS_nmirror := 28
WARNINGS_nbias := 2
WARNINGS_control := 4
WARNINGS_dayexcite := 394

# The assembly reads the blocks' GDS, so it comes after them.
layout: $(addprefix layout-,$(BLOCKS)) layout-dayexcite

layout-dayexcite: $(addprefix layout-,$(BLOCKS))

layout-%:
	mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.ext build/layout/$*.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@if ! test -s build/layout/$*.gds || ! test -s build/layout/$*.ext || ! test -s build/layout/$*.spice; then \
	    grep -i error build/layout/$*.log; echo "layout: $*.gds, $*.ext or $*.spice not written" >&2; exit 1; \
	fi
	@grep '^$*:' build/layout/$*.log
	@if test -n "$(WARNINGS_$*)"; then \
	    grep -q '^Total of $(WARNINGS_$*) warnings\.$$' build/layout/$*.log || \
	    { echo "layout: Magic's extraction warnings of $* are not the $(WARNINGS_$*) of its dummy fingers" >&2; exit 1; }; \
	elif grep -q '^Total of .* warnings\.$$' build/layout/$*.log; then \
	    grep -i warning build/layout/$*.log; echo "layout: Magic warned while extracting $*" >&2; exit 1; \
	fi

picture: layout
	for block in $(BLOCKS) dayexcite; do $(PYTHON_EXE) layout/render.py build/layout/$$block.gds doc/layout_$$block.png || exit 1; done

# the committed abstract, renewed from make layout's when the layout changes
lef: layout
	mkdir -p lef
	cp build/lef/dayexcite.lef lef/dayexcite.lef

centroid: $(PYTHON)
	$(PYTHON) -m dayexcite.centroid build/layout/pcore.ext
	$(PYTHON) -m dayexcite.centroid --block nmirror build/layout/nmirror.ext

# the electrical table, from the sign-off runs of make check and the records in results/
datasheet: $(PYTHON)
	$(PYTHON) -m dayexcite.datasheet

# from the runs of make compliance, range and match, and of the model bench at tt
plots: picture $(PYTHON)
	$(PYTHON) -m dayexcite.plots
