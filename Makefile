TUMBL := target/release/tumbl
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
# cells with a layout; a composite without a tile plan is a schematic alone
LAID := $(basename $(notdir $(shell grep -l '^primitive' cells/*.toml)))
CONFIG := signoff/dac.toml

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tumbl views update-views check-geometry check-magic check-openroad check-python signoff test lock bench-compile sink-vdsat mirror-op ota-op switch-op loop-load cm-loop cm-long cmfb-phase-end clean

all: views signoff

tumbl:
	cargo build --release --locked

views: tumbl
	@for cell in $(CELLS); do $(TUMBL) build cells/$$cell.toml --out build || exit 1; done

# the committed views are copies of the built ones, which the rebuilt check compares
update-views: views
	@for cell in $(CELLS); do cp build/netlist/$$cell.spice netlist/ || exit 1; done
	@for cell in $(LAID); do cp build/lef/$$cell.lef lef/ || exit 1; done

check-geometry: views
	@for cell in $(LAID); do \
	  echo "== $$cell"; $(TUMBL) check cells/$$cell.toml build/gds/$$cell.gds || exit 1; \
	done

# a plain Magic read of each written GDS, as an integrator makes it, against the schematic
check-magic: views
	@for cell in $(LAID); do \
	  echo "== $$cell"; rm -rf build/magic/$$cell && mkdir -p build/magic/$$cell && \
	  (cd build/magic/$$cell && GDS=../../gds/$$cell.gds CELL=$$cell OUT=$$cell.spice \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/magic_extract.tcl > magic.out 2>&1) && \
	  python3 scripts/match_devices.py netlist/$$cell.spice build/magic/$$cell/$$cell.spice || exit 1; \
	done

# OpenROAD's macro placer on each written LEF, which warns of pins off the track grid
check-openroad: views
	@for cell in $(LAID); do \
	  echo "== $$cell"; python3 scripts/place_macro.py build/lef/$$cell.lef $$cell || exit 1; \
	done

check-python:
	PYTHONPATH=. python3 -m unittest discover -s tests/python -v

# only a last line of SIGNOFF PASS is signed off; OPEN is what the pending list allows
signoff: views
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: tumbl
	cargo test --release --locked
	$(MAKE) check-python
	$(MAKE) check-geometry
	$(MAKE) check-magic
	$(MAKE) check-openroad
	$(MAKE) signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	@test -f signoff/pending || cp ../shared/lock/signoff/pending signoff/pending

bench-compile: tumbl
	python3 scripts/bench_compile.py $(TUMBL) cells/dac_caparray.toml

# the sink's BSIM vdsat beside the 2 Id / gm that pair_gm prints, on the schematic
sink-vdsat:
	@rm -rf build/sink_vdsat && mkdir -p build/sink_vdsat
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit build/sink_vdsat/.spiceinit
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" > build/sink_vdsat/models.spice
	cd build/sink_vdsat && ngspice -b ../../benches/checks/sink_vdsat.sp > run.log 2>&1
	@grep -E '^(vdsat_v|vstar_v) = ' build/sink_vdsat/run.log

# a check deck of benches/checks at every corner and temperature, on the schematic; the models'
# cap corner stays nominal; $(1) names the deck and $(2) the lines of its log to show
CODE ?= 5
define corner_checks
	@rm -rf build/$(1) && mkdir -p build/$(1)
	@for corner in tt ss ff; do for temp in -40 27 125; do \
	  run=build/$(1)/$$corner$$temp && mkdir -p $$run && \
	  cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit $$run/.spiceinit && \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$corner" > $$run/models.spice && \
	  printf '.temp %s\n.param code=%s\n' $$temp $(CODE) > $$run/setup.spice && \
	  (cd $$run && ngspice -b ../../../benches/checks/$(1).sp > run.log 2>&1) || exit 1; \
	  echo "== $$corner $$temp C"; grep -E '$(2)' $$run/run.log; \
	done; done
endef

# the trim mirror's unit, cascode and switch at code 15
mirror-op:
	$(call corner_checks,mirror_op,^v[a-z_0-9]+ = )

# one finger of each OTA signal-path device and the bias at code CODE
ota-op:
	$(call corner_checks,ota_op,(: id |_pf = |M3c gate|^bias: ))

# each switch cell's on-resistance at its own voltage, the leakage of dummies
# from a supply to a terminal and one OUT gate finger's conductance at 0.9 V
switch-op:
	$(call corner_checks,switch_op,^[a-z_0-9]+ = )

# a check deck of benches/checks at tt and 27 C and code CODE, on the schematic;
# $(1) names the deck and $(2) the lines of its log to show
define typical_check
	@rm -rf build/$(1) && mkdir -p build/$(1)
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit build/$(1)/.spiceinit
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/$(1)/models.spice
	printf '.temp 27\n.param code=%s\n' $(CODE) > build/$(1)/setup.spice
	cat netlist/*.spice > build/$(1)/cells.spice
	cd build/$(1) && ngspice -b ../../benches/checks/$(1).sp > run.log 2>&1
	@grep -E '$(2)' build/$(1)/run.log
endef

# the OTA's output capacitance, dac_core's load at OUTP with VG held and the MiM
# loads, for the hand check of the loop's crossover
loop-load:
	$(call typical_check,loop_load,_pf(_phi[12])? = )

# the CM loop in static PHI1: the CMFB device's gm, the sense capacitor, the
# share k of an output step at CMC and the loads, for the hand check of the
# time constant that cmfb_step fits after its kick
cm-loop:
	$(call typical_check,cm_loop,^[a-z_]+ = )

# a testbench of benches/ at tt and 27 C on the schematic, outside the sign-off,
# in build/$(1)/run.log; $(2) is the testbench and $(3) a sed expression for it
define typical_bench
	@rm -rf build/$(1) && mkdir -p build/$(1)
	(cat $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit; echo "set num_threads=1") > build/$(1)/.spiceinit
	cat netlist/*.spice > build/$(1)/cells.spice
	(echo "$(2) at tt and 27 C"; \
	 echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	 echo ".option klu"; echo ".temp 27"; echo ".param vdd=1.8"; echo ".include cells.spice"; \
	 sed -e '1d' -e '$(3)' -e 's|$$ROOT|$(CURDIR)|g' benches/$(2).sp) > build/$(1)/run.sp
	cd build/$(1) && ngspice -b run.sp > run.log 2>&1
endef

# ota_cm over 60 cycles instead of 4, for the comparison of the 4-cycle
# extrapolation with the settled output CM error; the first 4 cycles of this
# run are those of a 4-cycle run
cm-long:
	$(call typical_bench,cm_long,ota_cm,s/^\.param cycles = 4$$/.param cycles = 60/)
	grep -q '^\.param cycles = 60$$' build/cm_long/run.sp
	@python3 -c "import sys; sys.path.insert(0, 'scripts'); import cm_extrapolate as c; \
	  v = c.read_values(open('build/cm_long/run.log').read()); \
	  last = v[39:59]; \
	  print('cycles 2 to 4 extrapolate to %.4f mV' % c.fixed_point(v[:4])[0]); \
	  print('cycles 40 to 59 read %.4f to %.4f mV, mean %.4f mV; cycle 60 reads %.4f mV' % (min(last), max(last), sum(last) / len(last), v[59]))"

# cmfb_step, which fails when the output CM where the phases end is over
# 20 mV; the faults check plants the open sense capacitor against it, because
# the excursion row is not met without a fault
cmfb-phase-end:
	$(call typical_bench,cmfb_phase_end,cmfb_step,)
	python3 scripts/figure_limit.py build/cmfb_phase_end/run.log phase_end_mv 20

clean:
	rm -rf build target
