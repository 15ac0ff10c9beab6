# sram256 build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sram7t_cell rbl_precharge rbl_sense wbl_driver predecoder row_driver sram_control
NETLISTS := $(patsubst %,build/xschem/%.spice,$(filter $(LEAVES),$(basename $(notdir $(wildcard xschem/*.sch)))))
PYTHON ?= python3

.PHONY: all netlists test sim-typical signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and parallel starts need the in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@test -s $@

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/sram256.toml

clean:
	rm -rf build
