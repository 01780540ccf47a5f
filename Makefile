PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PYTEST ?= $(PYTHON) -m pytest
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := mirror12 tlquad cascode12
SCHEMATICS := squarer_a squarer multiplier  # netlists without a layout yet
BENCHES := mirror mirror_mc quad quad_mc cascode cascode_mc dc dc_mc offset dc_ib ac ac_inputs thd thd_ib noise
CONFIGS := signoff/primitives.toml signoff/multiplier.toml
LIBRARY := $(wildcard gauge_quad/*.py)

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/tb/%.spice)
DRAWN := $(CELLS) $(SCHEMATICS)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

# xschem exits without a netlist when HOME has no .xschem, and when many start at once.
XSCHEM = mkdir -p "$(HOME)/.xschem" && cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists layouts rules signoff test clean
.NOTPARALLEL: signoff

all: rules signoff

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# A netlist holds copies of the cells it instances, so every netlist follows every schematic.
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(DRAWN:%=xschem/%.sym) $(DRAWN:%=xschem/%.sch) xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -o ../$(@D) $*.sch
	@test -s $@

build/netlist/tb/%.spice: xschem/tb/%.sch $(wildcard xschem/tb/*.ctl) $(DRAWN:%=xschem/%.sym) $(DRAWN:%=xschem/%.sch) xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -o ../$(@D) tb/$*.sch
	@test -s $@

build/gds/%.gds: layout/%.py $(LIBRARY)
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py $@

# The own checks of LU.b, wide-metal spacing and guard-ring closure, on every built layout.
rules: layouts
	$(PYTHON) -m gauge_quad.rules $(LAYOUTS)

signoff: netlists layouts
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists layouts
	$(PYTEST) -q
	$(MAKE) rules
	$(MAKE) signoff

clean:
	rm -rf build
