# nandu-notch build and checks

CELLS := nandu_input nandu_bank nandu_gyrator nandu_fdac nandu_qdac nandu_buffer nandu_bias
NETLIST := build/netlist
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
# The picture of the layout needs a Python with the klayout module
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists model map layout layout-png trim headroom spread crossings fz-compare drift tmax levels bias-supply loss-hold gyrator-master temperature-law q-reach record datasheet plots test clean
# xschem runs started together can fail, so netlists are made one at a time
.NOTPARALLEL:
# A failed netlist run must not leave a target that looks up to date
.DELETE_ON_ERROR:

all: netlists model

netlists: $(CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/nandu_core.spice

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(NETLIST) -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

# The behavioural model, compiled for ngspice
model: build/model/nandu_notch.osdi

build/model/nandu_notch.osdi: models/nandu_notch.va
	@mkdir -p build/model
	openvaf $< -o $@
	test -s $@

# The drawn core and its schematic: the three cell netlists under nandu_core.spice.
# The drawn wires replace the estimated ones, so the cwire lines are left out.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/nandu_core.gds $(NETLIST)/nandu_core.spice

build/layout/nandu_core.gds: layout/nandu_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nandu_core.tcl </dev/null
	test -s $@

$(NETLIST)/nandu_core.spice: $(NETLIST)/nandu_input.spice $(NETLIST)/nandu_bank.spice $(NETLIST)/nandu_gyrator.spice spice/nandu_core.spice
	{ for cell in nandu_input nandu_bank nandu_gyrator; do grep -v '^\.end$$' $(NETLIST)/$$cell.spice; done; \
	  grep -v '^cwire_' spice/nandu_core.spice; } > $@

layout-png: build/layout/nandu_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/nandu_core.png

trim: netlists
	signoff sim signoff/nandu_notch.toml trim --corner tt

headroom: netlists
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/nandu_notch.toml headroom --corner $$corner || exit 1; \
		grep "Vds - Vdsat" build/signoff/nandu_notch.sim.headroom/spec/headroom/$$corner/command.log; \
	done

# The series branch at the tt trim codes over the corners, their crossings, single
# factors and mismatch, recorded for the datasheet. CODES="1 23 5" skips the trim run.
JOBS ?= 2
spread: netlists layout
	$(PYTHON) scripts/spread.py -j $(JOBS) $(if $(CODES),--codes $(CODES))

# The whole filter's trim, headroom, servo and ramp benches at each crossing of the
# corners, on the extracted core, recorded in runs/crossings.txt; gates nothing
crossings: netlists layout
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# Every code on the model at each corner, recorded in runs/map_CORNER.csv
MAP_FOLDER := build/signoff/nandu_notch.sim.map/spec/map
map: netlists model layout
	mkdir -p runs
	signoff sim signoff/nandu_notch.toml map --corner tt,ss_cold,ff_hot --samples 0 -j 3
	for corner in tt ss_cold ff_hot; do \
		test -s $(MAP_FOLDER)/$$corner/map.csv || exit 1; \
		{ echo "# Written by make map on commit $$(git rev-parse --short HEAD): every code on the model at $$corner;" \
		       "notch centre in MHz and depth below the 947 MHz gain in dB, or none"; \
		  cat $(MAP_FOLDER)/$$corner/map.csv; } > runs/map_$$corner.csv; \
	done

# The notch at the tt trim codes (CODES="1 8 3"), core as schematic against extracted
fz-compare: netlists layout
	@test -n "$(CODES)" || { echo 'give the tt trim codes: make fz-compare CODES="C F Q"'; exit 1; }
	$(PYTHON) scripts/fz_compare.py --codes $(CODES)

# Recorded runs: each keeps the line signoff prints for every run, a failed run
# too, and the target fails when nothing was recorded.

comma := ,

# One recorded bench at tt: $(1) is the bench, $(2) the title of its record
define record_tt
	mkdir -p runs
	{ echo "# Written by make $(1) on commit $$(git rev-parse --short HEAD): $(2)"; \
	  signoff sim signoff/nandu_notch.toml $(1) --corner tt --samples 0 2>&1 | grep "^$(1) " || true; } > runs/$(1).txt
	cat runs/$(1).txt
	grep -qv '^#' runs/$(1).txt
endef

# The two-tone runs at both levels and the compression point, each again at half
# its largest step, recorded to show that the benches' steps are fine enough
tmax: netlists
	$(call record_tt,tmax,two-tone image ratio at tmax 3 ps and 1.5 ps and P1dB at 6 ps and 3 ps$(comma) tt)

# The image ratio against tone level at tt, recorded for the datasheet
levels: netlists
	$(call record_tt,levels,two-tone image ratio against the level of each tone$(comma) tt)

# Notch drift after trim at tt, recorded until it has its own row
drift: netlists
	$(call record_tt,drift,rejection and notch drift after trim with VDD +/- 10 and 20 mV and +/- 3 C$(comma) tt)

# The IREF drop and the bias currents at three supplies and every corner, with the
# bias block alone driving copies of its masters
bias-supply: netlists
	mkdir -p runs
	{ echo "# Written by make bias-supply on commit $$(git rev-parse --short HEAD): bias_ramp at VDD 1.62$(comma) 1.8 and 1.98 V$(comma) tt$(comma) ss_cold and ff_hot"; \
	  signoff sim signoff/nandu_notch.toml bias_ramp --corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98 --samples 0 -j 2 2>&1 | grep "^bias_ramp " || true; } > runs/bias_supply.txt
	cat runs/bias_supply.txt
	grep -qv '^#' runs/bias_supply.txt

# The gyrator's currents against corner and supply, the R_s map and the Q current
# windows on the schematic series branch, at the trim codes recorded in runs/signoff_trim.txt
loss-hold: netlists
	$(PYTHON) scripts/loss_hold.py -j $(JOBS) --samples --output runs/loss_hold.txt

# The I7 master loop tried against the diode master, and the loss tables with it
LOOP_GYRATOR := build/gyrator_master/loop_smallest_devices/dac/nandu_gyrator.spice
gyrator-master: netlists
	$(PYTHON) scripts/gyrator_master.py -j $(JOBS) --output runs/gyrator_master.txt
	$(PYTHON) scripts/loss_hold.py -j $(JOBS) --samples --work build/loss_hold_loop \
		--cell nandu_gyrator $(LOOP_GYRATOR) --output runs/loss_hold_loop.txt

# f_s of the series branch against probe temperature laws of the gyrator's bias, with
# the diode master and the master loop, recorded for the temperature ends at tt
temperature-law: netlists
	$(PYTHON) scripts/temperature_law.py -j $(JOBS)

# R_s and M7's margin against an ideal Q current at the corners and the hot crossings
q-reach: netlists
	$(PYTHON) scripts/q_reach.py -j $(JOBS)

# The figures and curves of the last sign-off run (make test), recorded under runs/
# with the commit they came from; the datasheet tables and plots are made from them
record:
	$(PYTHON) scripts/record.py $(RECORD_ARGS)

# The datasheet's generated tables, rewritten in place between their markers
datasheet:
	$(PYTHON) scripts/datasheet.py

# The datasheet's curves from the recorded runs (needs matplotlib), and the layout picture
plots: layout-png
	$(PYTHON) scripts/plots.py

# The configurations run side by side, because the drawn core's checks are mostly
# single-threaded; each one's log is printed whole once both have ended
test: netlists model layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	@mkdir -p build
	pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
