# sram256 build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sram7t_cell row_supply rbl_precharge rbl_sense wbl_driver predecoder row_driver sram_control
NETLISTS := $(patsubst %,build/xschem/%.spice,$(filter $(LEAVES),$(basename $(notdir $(wildcard xschem/*.sch)))))
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test unit layout-rules layout-plots signoff sim-typical energy-split standby-split crossings extraction-split layout clean \
	model-parameters model-records standby-temperature datasheet-plots

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and parallel starts need the in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@test -s $@

# unit tests, then every sign-off configuration whole and the open items
test: unit layout-rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# An ngspice run of the whole macro took about a tenth more CPU time a
# timepoint in a run of 6 at once than alone, so at most 3 run at once, which
# keeps the whole run under 200 CPU minutes and 120 minutes on 2 cores.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending || status=1; exit $$status

# the whole macro at typical: the function bench's march
sim-typical: netlists
	signoff sim signoff/sram256.toml function --corner tt

# the drawn blocks, then the column that places them, written into build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := sram7t_cell rbl_precharge rbl_sense wbl_driver
LAYOUTS := $(patsubst %,build/layout/%.gds,$(BLOCKS) sram_column)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	PDK=ihp-sg13g2 $(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@

build/layout/sram_column.gds: $(patsubst %,build/layout/%.gds,$(BLOCKS))

# the extracted column's write margins with its wiring taken apart, against the
# schematic column, at ss with VDDP 50 mV low and no mismatch (study, outside
# CI). The schematic run stops at its first probe, because the bench probes the
# extracted column's flat node names; the study takes only its header and
# cells, and types the schematic cells out flat itself.
extraction-split: netlists layout
	signoff sim signoff/sram256.toml write_margin_split --corner ss --at vddp=1.03 --samples 0 --out build/study/extracted
	-signoff sim signoff/sram256.toml write_margin_split --corner ss --at vddp=1.03 --samples 0 --schematic --out build/study/schematic
	$(PYTHON) study/extraction_split.py build/study/extracted/spec/write_margin_split/ss_vddp_1.03 build/study/schematic/spec/write_margin_split/ss_vddp_1.03

# plots of the drawn column for the documents, with the kit's colours
layout-plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/sram_column.gds doc/sram_column.png --top sram_column --size 160 1000
	$(PYTHON_EXE) layout/plot.py build/layout/sram_column.gds doc/sram_column_foot.png --top sram_column --size 300 1000 --window -0.5 -0.5 5.5 40.0
	$(PYTHON_EXE) layout/plot.py build/layout/sram7t_cell.gds doc/sram7t_cell.png --top sram7t_cell --size 600 480 --window -0.3 -0.4 5.3 3.7

# LU.b and the wide-line spacing on the drawn column, by our own script; it
# stands in for the layout_rules bench, which signoff can't run (signoff/pending)
layout-rules: layout
	$(PYTHON) -m sram256.layout_rules build/layout/sram_column.gds --top sram_column >build/layout/rules.txt
	@cat build/layout/rules.txt
	@grep -qx "lu_b_violations = 0" build/layout/rules.txt && grep -qx "wide_space_violations = 0" build/layout/rules.txt

# read energy by block group, from a read_energy run at typical on the schematic
# column. That run fails at its .ic lines, which name the storage nodes as the
# extracted column does; the split takes its deck and cells and names them anew.
CASE ?= alternate
energy-split: netlists
	-signoff sim signoff/sram256.toml read_energy --corner tt --schematic --out build/signoff/energy
	$(PYTHON) benches/energy_split.py --case $(CASE)

# standby current by device at tt and ff, on the extracted columns; the ff run
# misses the rows that --corner puts there too, so its status is left to the script
standby-split: netlists layout
	-signoff sim signoff/sram256.toml standby --corner tt,ff --out build/signoff/standby-split -j 2
	$(PYTHON) benches/standby_split.py --corner tt
	$(PYTHON) benches/standby_split.py --corner ff

# each block's shortest bench at the corner crossings, nominal devices
CROSSINGS := ss,ss_bcs,ff_low,ff_wcs
CROSSING_BENCHES := hold_snm keeper column control write_margin read_access

crossings: netlists
	signoff sim study/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

clean:
	rm -rf build

# The model's typical parameters, which the logic benches read, and the records
# that the model gives over supply, temperature and mismatch, both from the
# model bench of a sign-off run (RUN names that run in what is written).
MODEL_RUN ?= build/signoff/sram256/spec/model
model-parameters:
	@test -n "$(RUN)" || { echo "give RUN, the run that made $(MODEL_RUN)" >&2; exit 1; }
	$(PYTHON) -m sram256.records --models $(MODEL_RUN) --run "$(RUN)" --parameters sram256/parameters/tt.json

model-records:
	@test -n "$(RUN)" || { echo "give RUN, the run that made $(MODEL_RUN)" >&2; exit 1; }
	$(PYTHON) -m sram256.records --models $(MODEL_RUN) --run "$(RUN)"

# standby current at tt and 1.2 V over temperature, for the datasheet
standby-temperature: netlists layout
	signoff sim signoff/sram256.toml standby --corner tt --at temp=-40,0,27,70,105 \
		--out build/signoff/standby-temperature -j $(JOBS)

# the datasheet's plots and its table by corner, from a sign-off run
# (SIGNOFF_RUN, its spec folder), the standby sweep above and, if MODELS is
# given, the model bench of another run
SIGNOFF_RUN ?= build/signoff/sram256/spec
datasheet-plots:
	@test -n "$(RUN)" || { echo "give RUN, the run that made $(SIGNOFF_RUN)" >&2; exit 1; }
	$(PYTHON) doc/plots.py --run $(SIGNOFF_RUN) --run-name "$(RUN)" \
		$(if $(MODELS),--models $(MODELS))

