PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists layout steady test clean records r1-ff r3 step crossings

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# python packages and the tools that the machine must carry
setup:
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check numpy pytest
	@for tool in xschem ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing PDK: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

# main job: the steady run at typical
steady: setup netlists
	signoff sim signoff/icerect.toml steady --corner tt --out build/steady

test: setup netlists
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# layout of the hs_diode core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/hs_diode.gds

build/layout/hs_diode.gds: layout/hs_diode.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hs_diode.tcl < /dev/null

# runs recorded outside CI
records: r1-ff r3 step crossings
