PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
SHELL := bash
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := albite_comparator albite_bootstrap_switch albite_driver albite_subarray_switch
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists cdac cosim layout converter sine crossings test signoff check clean

all: netlists cdac cosim layout

netlists: $(NETLISTS)

# netlist one cell at a time, since xschem runs that start together can exit without a netlist
.NOTPARALLEL: netlists
build/cells/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/cells $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/cells -N $*.spice $<
	grep -q '^\.subckt $* ' $@

COSIM_SOURCES := rtl/albite_sar_cosim.sv rtl/albite_sar.sv rtl/albite_clock_gate.sv
COSIM_WORK := build/cosim/work

cosim: build/cosim/albite_sar_cosim.so

# vlnggen names its library after the first .v argument and calls it .so when
# there is none, and it exits 0 even when Verilator fails. Build in a folder of
# its own, check the port layout that the d_cosim instances rely on, and only
# then rename the library.
build/cosim/albite_sar_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module albite_sar_cosim $(COSIM_SOURCES:%=$(CURDIR)/%)
	test -s $(COSIM_WORK)/.so
	test "$$(cat $(COSIM_WORK)/_obj_dir/inputs.h $(COSIM_WORK)/_obj_dir/outputs.h | grep VL_DATA | tr '\n' ' ')" \
		= 'VL_DATA(8,in,3,0) VL_DATA(16,out_high,14,0) VL_DATA(,out_low,31,0) '
	mv $(COSIM_WORK)/.so $@

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

LAYOUTS := albite_comparator albite_cdac_array albite_bootstrap_switch albite_subarray_switch albite_driver

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	test -s $@

cdac: spice/albite_cdac.spice spice/albite_cdac_array.spice

spice/albite_cdac.spice spice/albite_cdac_array.spice &: spice/albite_cdac.py
	$(PYTHON) $<

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

converter: all
	signoff sim signoff/albite.toml adc_dc --corner tt
	@grep -E '^(input_mv|code) ' build/signoff/albite.sim.adc_dc/spec/adc_dc/tt/post.log

SINE_CORNERS := tt ss_cold ff_hot
SINE_CONFIG := build/sine/albite_sine.toml

# Not part of CI: 64 us of transient a corner, 50 to 54 CPU minutes each, with the corners in
# parallel on one core each. A scratch configuration adds the bench to signoff/albite.toml, so it
# runs on the sign-off's extractions and corners. signoff stops a run after its minutes, whose
# default of 30 is too short here. SINE_CONVERSIONS=16 SINE_CORNERS=tt gives a short trial.
sine: all
	mkdir -p build/sine
	printf '%s\n' 'include = "signoff/albite.toml"' '' '[[bench]]' 'name = "adc_sine"' \
		'deck = "benches/adc_sine.sp"' 'post = "python3 benches/adc_sine.py"' 'minutes = 240' > $(SINE_CONFIG)
	signoff validate $(SINE_CONFIG)
	@status=0; pids=(); \
	for corner in $(SINE_CORNERS); do \
		signoff sim $(SINE_CONFIG) adc_sine --corner $$corner --samples 0 -j 1 --out build/sine/$$corner \
			$(if $(SINE_CONVERSIONS),--at conversions=$(SINE_CONVERSIONS)) > build/sine/$$corner.log 2>&1 & \
		pids+=($$!); \
	done; \
	for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for corner in $(SINE_CORNERS); do cat build/sine/$$corner.log; done; \
	echo; \
	$(PYTHON) benches/adc_sine.py --table $(SINE_CORNERS:%=build/sine/%) || status=1; \
	exit $$status

# Not part of CI: about 25 minutes on three cores. CROSSINGS_BENCHES and CROSSINGS_CORNERS,
# lists with commas, run a part, whose page goes to build/crossings in place of doc/crossings.rst.
crossings: all
	$(PYTHON) benches/crossings.py $(if $(CROSSINGS_BENCHES),--bench $(CROSSINGS_BENCHES)) \
		$(if $(CROSSINGS_CORNERS),--corner $(CROSSINGS_CORNERS))

test: all
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole and must be signed off. SIGNOFF OPEN passes the
# check only where every row of signoff/pending that names the configuration is
# a design target, since the specification's own limits must all be met. The
# configurations run side by side, so that the check ends within CI's half hour,
# and each log is printed whole once all have ended.
signoff: all
	@status=0; pids=(); \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/$$name.signoff.log 2>&1 & \
		pids+=($$!); \
	done; \
	for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		log=build/$$name.signoff.log; \
		cat $$log; \
		verdict=$$(tail -n 1 $$log); \
		case $$verdict in \
		"SIGNOFF PASS "*) ;; \
		"SIGNOFF OPEN "*) \
			awk -v prefix="$$name:" 'index($$1, prefix) == 1 && ($$2 != "design" || $$3 != "target") { open = 1 } \
				END { exit open }' signoff/pending || status=1 ;; \
		*) status=1 ;; \
		esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending || status=1; \
	exit $$status

check: all
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
