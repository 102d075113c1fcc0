# rawmix build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := bias_ptat lna lo_buffer mixer_unit trim_driver if_amp
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: signoff-mixer_core signoff-rawmix all deps netlists probes layout test typical signoff check codes mismatch fitcheck sensitivity tolerance clean

all: netlists probes layout build/extracted/mixer_core.spice

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem needs its own folder under HOME and an in-memory undo list when runs overlap
build/netlist/%.spice: design/%.sch $(wildcard design/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd design && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $*.sch
	@test -s $@

clean:
	rm -rf build

# collector-emitter probes of the whole front end, for the chain benches, on the extracted core
PROBE_SOURCES := $(NETLISTS) build/extracted/mixer_core.spice netlist/rawmix_fe.spice

probes: build/probe/rawmix_fe.save build/probe/rawmix_wake.save

PROBE_PORTS := "vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0"

build/probe/rawmix_fe.save: $(PROBE_SOURCES) rawmix/probes.py
	@mkdir -p $(@D)
	$(PYTHON) -m rawmix.probes --top rawmix_fe --prefix xfe --nodes $(PROBE_PORTS) --save $@ --control build/probe/rawmix_fe.ctl $(PROBE_SOURCES)

# The wake bench's released copy is xwake, beside its forced twin xfe; two unit tails are read in both
build/probe/rawmix_wake.save: $(PROBE_SOURCES) rawmix/probes.py
	@mkdir -p $(@D)
	$(PYTHON) -m rawmix.probes --top rawmix_fe --prefix xwake --nodes $(PROBE_PORTS) --save $@ --control build/probe/rawmix_wake.ctl --tails xwake.vtail xfe build/probe/wake_tails $(PROBE_SOURCES)

test: deps all
	$(PYTHON) -m pytest -q tests

typical: deps all
	@echo "conv: the whole front end at the typical corner, 17 ns of 94 GHz transient on one core (about 10 minutes)"
	signoff sim signoff/rawmix.toml conv --corner tt -j 1

# The two configurations run side by side: the drawn core's on two cores, the front end's on the rest
CORES := $(shell nproc)
FRONT_END_CORES := $(shell n=$(CORES); [ $$n -gt 3 ] && echo $$((n - 2)) || echo 1)

signoff: deps all
	$(MAKE) -j2 --output-sync=target signoff-mixer_core signoff-rawmix

signoff-mixer_core:
	signoff run signoff/mixer_core.toml -j 2

signoff-rawmix:
	signoff run signoff/rawmix.toml -j $(FRONT_END_CORES)

check: test signoff

# The codes bench with the five mismatch samples of the monotonic row, and the 30-sample run
codes: deps all
	signoff sim sweeps/codes.toml codes --corner tt --out build/codes

mismatch: deps all
	signoff sim sweeps/codes.toml codes --corner tt --samples 30 --out build/mismatch

# The stepped codes run against static runs of codes 1, 8 and 15 read by whole-period Fourier
fitcheck: deps all
	signoff sim sweeps/codes.toml codes --corner tt --samples 0 --out build/fitcheck/codes
	signoff sim sweeps/codes.toml static --corner tt --at code=1,8,15 --at stop=14n --out build/fitcheck/static

# Each corner factor alone and the crossings: LNA gain, unit conversion and LO swing, then the other blocks'
# shortest benches at the crossings
CROSSINGS := slow_cold_high,fast_hot_low,slow_hot_low,fast_cold_high,hbt_wcs_passive_bcs,hbt_bcs_passive_wcs

sensitivity: deps all
	signoff sim sweeps/sensitivity.toml sparam unit loswing --out build/sensitivity
	signoff sim sweeps/sensitivity.toml ifac startup biasloop --corner $(CROSSINGS) --out build/crossings

# conv at tt: settling from 0.1 ns, Gear against trapezoidal integration, and the step cap lifted or halved
tolerance: deps all
	signoff sim signoff/rawmix.toml conv --corner tt --at save_from=0.1n --out build/tolerance/reference
	signoff sim signoff/rawmix.toml conv --corner tt --at max_step=0.2p --out build/tolerance/half_step
	signoff sim signoff/rawmix.toml conv --corner tt --at max_step=2p --out build/tolerance/trapezoidal_2p
	signoff sim signoff/rawmix.toml conv --corner tt --at gear=1 --out build/tolerance/gear
	signoff sim signoff/rawmix.toml conv --corner tt --at gear=1 --at max_step=0.2p --out build/tolerance/gear_half_step
	signoff sim signoff/rawmix.toml conv --corner tt --at gear=1 --at max_step=2p --at truncation=20 --out build/tolerance/gear_trtol
	signoff sim signoff/rawmix.toml conv --corner tt --at gear=1 --at max_step=2p --at relative=3e-3 --out build/tolerance/gear_reltol

# mixer_core drawn in Magic (layout/mixer_core.tcl), EXTBlock added to its resistors, and the
# schematic that LVS holds it to: netlist/mixer_core.spice with the xschem netlist of mixer_unit
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/mixer_core.gds build/layout/mixer_core_schematic.spice

build/layout/mixer_core.gds: layout/mixer_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $(@D)/mixer_core_magic.gds || { grep -m5 ERROR $(@D)/magic.log; echo "magic wrote no GDS; see $(@D)/magic.log" >&2; exit 1; }
	$(PYTHON) layout/extblock.py $(@D)/mixer_core_magic.gds $@

build/extracted/mixer_core.spice: build/layout/mixer_core.gds build/layout/mixer_core_schematic.spice signoff/mixer_core.toml
	signoff extract signoff/mixer_core.toml mixer_core

# xschem comments out the .subckt and .ends lines of the schematic that it netlists
build/layout/mixer_core_schematic.spice: netlist/mixer_core.spice build/netlist/mixer_unit.spice
	@mkdir -p $(@D)
	{ cat netlist/mixer_core.spice; sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/mixer_unit.spice; } > $@
