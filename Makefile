PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists layout model steady test clean records r1-ff r3 step crossings clamp start-heavy \
	model-sweep model-temperature model-check r6 plots

all: netlists layout model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
# the pump's netlist holds its clamp
build/xschem/pump.spice: xschem/clamp.sch xschem/clamp.sym

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# the Verilog-A model; the benches compile their own copy into each run folder
model: build/model/icerect.osdi

build/model/icerect.osdi: model/icerect.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# python packages and the tools that the machine must carry
setup:
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check numpy pytest
	@for tool in xschem ngspice magic openvaf signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing PDK: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

# main job: the steady run at typical and 1.0 V peak (VDD=1.1, or a list such as VDD=0.9,1.1, runs others)
VDD ?= 1.0

# signoff sim exits non-zero while any row of the bench stays unmeasured (model_agreement, until the model
# exists), so the run's success is read from its values: both figures present
steady: setup netlists layout model
	@signoff sim signoff/icerect.toml steady --corner tt --at vdd=$(VDD) --out build/steady; \
	awk -F, '$$1 == "pce" { pce = pce " " $$3 } $$1 == "vout" { vout = vout " " $$3 } \
	  END { if (pce == "" || vout == "") { print "steady: the run gave no PCE or VOUT" > "/dev/stderr"; exit 1 } \
	  print "PCE =" pce " %"; print "VOUT =" vout " V" }' build/steady/spec/values.csv

# the configurations run side by side, each into its own log, printed whole once all have ended
test: setup netlists layout model
	python3 -m pytest -q tests
	@mkdir -p build/test; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "--- $$config"; cat build/test/$$(basename $$config .toml).log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# layout of the hs_diode core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/hs_diode.gds

build/layout/hs_diode.gds: layout/hs_diode.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hs_diode.tcl < /dev/null
	@test -s $@

# runs recorded outside CI
records: r1-ff r3 step crossings clamp start-heavy model-sweep model-temperature model-check r6

RUNS := build/runs
comma := ,

# one signoff run with its diff, command, revision and exit status
define record
	@mkdir -p $(dir $(2))
	@echo '$(1) --out $(2)'
	@git diff HEAD > $(2).diff
	@{ echo 'target: $@'; echo 'command: $(1) --out $(2)'; echo "revision: $$(git rev-parse --short HEAD)"; \
	  echo "changed: $$(git status --porcelain | cut -c4- | tr '\n' ' ')"; \
	  $(1) --out $(2) 2>&1; echo "exit: $$?"; } > $(2).log
endef

# the longest runs; RECORD_JOBS sets the ngspice runs side by side
RECORD_JOBS ?= 3

r3:
	$(call record,signoff sim signoff/icerect.toml threshold_hs --corner ss --samples 300 --seed 1 -j $(RECORD_JOBS),$(RUNS)/r3/threshold_hs.ss)
	$(call record,signoff sim signoff/icerect.toml threshold_hs --corner ff --samples 300 --seed 1 -j $(RECORD_JOBS),$(RUNS)/r3/threshold_hs.ff)
	$(call record,signoff sim signoff/icerect.toml threshold_ls --corner ss --samples 300 --seed 1 -j $(RECORD_JOBS),$(RUNS)/r3/threshold_ls.ss)
	$(call record,signoff sim signoff/icerect.toml threshold_ls --corner ff --samples 300 --seed 1 -j $(RECORD_JOBS),$(RUNS)/r3/threshold_ls.ff)
	python3 bench/records_summary.py thresholds $(addprefix $(RUNS)/r3/threshold_,hs.ss hs.ff ls.ss ls.ff) > $(RUNS)/r3.md

# the rows with settle=1 add a second, longer start at the same point
r1-ff:
	$(call record,signoff sim signoff/icerect.toml cold_start --corner ff --at vdd=0.9 -j 2,$(RUNS)/r1-ff)
	python3 bench/records_summary.py cold-start $(RUNS)/r1-ff > $(RUNS)/r1-ff.md

# a start at the slow corner into half the board load, where the high side pauses for a whole cycle after READY
start-heavy:
	$(call record,signoff sim signoff/icerect.toml cold_start --corner ss --at vdd=0.9 --at settle=1 --at load=20000 -j 1,$(RUNS)/start-heavy)
	python3 bench/records_summary.py cold-start $(RUNS)/start-heavy > $(RUNS)/start-heavy.md

step:
	$(call record,signoff sim bench/records.toml amplitude_step --corner ss -j 1,$(RUNS)/step)
	python3 bench/records_summary.py step --configuration bench/records.toml $(RUNS)/step > $(RUNS)/step.md

SHORT_BENCHES := pump clamp_loop clamp_start bias_start threshold_hs ron holdoff threshold_ls comp_p_op

crossings:
	$(call record,signoff sim bench/records.toml $(SHORT_BENCHES) --corner ss_high --samples 0 -j 2,$(RUNS)/crossings/ss_high)
	$(call record,signoff sim bench/records.toml $(SHORT_BENCHES) --corner ff_low --samples 0 -j 2,$(RUNS)/crossings/ff_low)
	$(call record,signoff sim bench/records.toml $(SHORT_BENCHES) --corner ss_bcs --samples 0 -j 2,$(RUNS)/crossings/ss_bcs)
	$(call record,signoff sim bench/records.toml $(SHORT_BENCHES) --corner ff_wcs --samples 0 -j 2,$(RUNS)/crossings/ff_wcs)
	python3 bench/records_summary.py crossings --configuration bench/records.toml $(addprefix $(RUNS)/crossings/,ss_high ff_low ss_bcs ff_wcs) > $(RUNS)/crossings.md

# the rail at the top of the band for each process at both ends of the temperature range, with 40 kOhm and with
# the output open, then the clamp's current at each corner's own operating point; every --at names each setting
# that a row of the bench moves, so each run makes exactly the points asked for
clamp:
	$(call record,signoff sim signoff/icerect.toml steady --corner tt$(comma)ss$(comma)ff --at vdd=1.1 --at temp=0$(comma)70 --at freq=50 --at open=0$(comma)1 -j $(RECORD_JOBS),$(RUNS)/clamp/rail)
	$(call record,signoff sim signoff/icerect.toml steady --corner tt --at vdd=1.0 --at temp=27 --at open=0 -j 1,$(RUNS)/clamp/normal-tt)
	$(call record,signoff sim signoff/icerect.toml steady --corner ss --at vdd=0.9 --at temp=0 --at open=0 -j 1,$(RUNS)/clamp/normal-ss)
	$(call record,signoff sim signoff/icerect.toml steady --corner ff --at vdd=1.1 --at temp=70 --at open=0 -j 1,$(RUNS)/clamp/normal-ff)
	python3 bench/records_summary.py clamp $(RUNS)/clamp/rail $(addprefix $(RUNS)/clamp/normal-,tt ss ff) > $(RUNS)/clamp.md

# the model against load (10 Hz) and frequency (40 kOhm) at each corner's own peak and at 1.1 V, and slow at 70 C
model-sweep:
	$(call record,signoff sim bench/records.toml model_sweep --corner tt$(comma)ss$(comma)ff -j $(RECORD_JOBS),$(RUNS)/model-sweep/own)
	$(call record,signoff sim bench/records.toml model_sweep --corner tt$(comma)ss$(comma)ff --at vdd=1.1 -j $(RECORD_JOBS),$(RUNS)/model-sweep/high)
	$(call record,signoff sim bench/records.toml model_sweep --corner ss --at vdd=1.1 --at temp=70 -j 1,$(RUNS)/model-sweep/hot)
	python3 bench/records_summary.py model-sweep --csv doc/model_sweep.csv $(addprefix $(RUNS)/model-sweep/,own high hot) > $(RUNS)/model-sweep.md

# the model at both ends of the temperature range and at 27 C, 1.1 V peak and 50 Hz, 40 kOhm and open
model-temperature:
	$(call record,signoff sim bench/records.toml model_temperature --corner tt$(comma)ss$(comma)ff --at vdd=1.1 --at temp=0$(comma)27$(comma)70 -j $(RECORD_JOBS),$(RUNS)/model-temperature)
	python3 bench/records_summary.py model-sweep --csv doc/model_temperature.csv $(RUNS)/model-temperature > $(RUNS)/model-temperature.md

# the transistors at two points of the model's sweep away from 10 Hz and 40 kOhm, and at the model's highest rail:
# ff at 50 Hz, where the model's PCE falls most with frequency, tt at 160 kOhm, and ff, 70 C, 50 Hz, open
CHECK_RUNS := $(addprefix model-check-,freq50 load160k rail)
CHECK_freq50 := --corner ff --at vdd=1.1 --at temp=70 --at open=0 --at freq=50
CHECK_load160k := --corner tt --at vdd=1.0 --at temp=27 --at open=0 --at load=160000
CHECK_rail := --corner ff --at vdd=1.1 --at temp=70 --at open=1 --at freq=50
.PHONY: $(CHECK_RUNS)

model-check: $(CHECK_RUNS)
	python3 bench/records_summary.py model-check --csv doc/model_check.csv $(addprefix $(RUNS)/model-check/,freq50 load160k rail) > $(RUNS)/model-check.md

# make -j3 model-check runs the three side by side
$(CHECK_RUNS): model-check-%:
	$(call record,signoff sim signoff/icerect.toml steady $(CHECK_$*) -j 1,$(RUNS)/model-check/$*)

# the steady run at ff and 1.1 V peak with the pump and rail precharge moved 0.2 V either way from the model's state
R6_POINT := --corner ff --at vdd=1.1 --at temp=70 --at open=0
R6_OFFSET_plain := 0
R6_OFFSET_plus := 0.2
R6_OFFSET_minus := -0.2
R6_RUNS := $(addprefix r6-,plain plus minus)
.PHONY: $(R6_RUNS)

r6: $(R6_RUNS)
	python3 bench/records_summary.py model-check $(addprefix $(RUNS)/r6/,plain plus minus) > $(RUNS)/r6.md

# make -j3 r6 runs the three side by side
$(R6_RUNS): r6-%:
	$(call record,signoff sim signoff/icerect.toml steady $(R6_POINT) --at pump_offset=$(R6_OFFSET_$*) -j 1,$(RUNS)/r6/$*)

# pictures for the datasheet, from the runs above and from a steady run and a cold start at typical
plots:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 bench/plots.py --runs $(RUNS) --out doc
