# comseg build and test

# Python: a project environment made from the python3 on PATH, holding requirements.txt.
# Every Python step runs its interpreter, and the post scripts that signoff starts find it
# first on PATH. The python3 to make it from is looked up before that PATH is set.
VENV ?= .venv
VENV_DIR := $(abspath $(VENV))
VENV_READY := $(VENV_DIR)/comseg-requirements.txt
HOST_PYTHON := $(shell PATH='$(subst $(VENV_DIR)/bin:,,$(PATH))' command -v python3)
PYTHON := $(VENV_DIR)/bin/python
export PATH := $(VENV_DIR)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set top_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

PAIRS = diff_pair_s diff_pair_u diff_pair_l diff_pair_r
MIRRORS = current_mirror_1 current_mirror_4 current_mirror_8 current_mirror_p8
RINGS = $(foreach kind,sub well,$(foreach size,s m l,guard_ring_$(kind)_$(size)))
STRIPS = $(foreach kind,p n,$(foreach size,s m l,tap_strip_$(kind)_$(size)))
COLUMNS = switch_column_n1 switch_column_p2 switch_column_n2 switch_column_nc switch_column_nd switch_column_pi
ARRAYS = unit_array_2x2 unit_array_4x4 unit_array_2x8
CELLS = $(PAIRS) $(MIRRORS) $(COLUMNS) $(RINGS) $(STRIPS) $(ARRAYS)
BLOCKS = mixer_stack mixer_unit mixer_bias mixer_unit_2x2
SCHEMATICS = $(CELLS) $(BLOCKS)
LIBRARY = $(wildcard comseg/*.py) comseg/primitives/generator.py comseg/primitives/guard_ring.py
CONFIGS = primitives mixer_unit mixer_array

.PHONY: all venv netlists layouts studies sweep unit-study unbalanced-pair plots datasheet test pytest rings tap-lvs hierarchy signoff pending clean distclean

all: netlists layouts studies

# the project environment; made again when requirements.txt changes, and a failed attempt
# removes what it made and stops with one line that names the missing piece
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -n "$(HOST_PYTHON)" || { echo "make: no python3 on PATH to make $(VENV) from" >&2; exit 1; }
	@$(HOST_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { \
		echo "make: $(HOST_PYTHON) is older than Python 3.11, which comseg needs" >&2; exit 1; }
	@$(HOST_PYTHON) -c 'import venv, ensurepip' 2>/dev/null || { \
		echo "make: $(HOST_PYTHON) has no venv module with ensurepip, so $(VENV) can't be made" >&2; exit 1; }
	@echo "making $(VENV) from $(HOST_PYTHON) and installing requirements.txt into it (log: $(VENV_DIR).log)"
	@rm -rf $(VENV_DIR) && mkdir -p $(dir $(VENV_DIR))
	@$(HOST_PYTHON) -m venv $(VENV_DIR) > $(VENV_DIR).log 2>&1 || { \
		echo "make: $(HOST_PYTHON) -m venv failed: $$(tail -n 1 $(VENV_DIR).log)" >&2; rm -rf $(VENV_DIR); exit 1; }
	@$(PYTHON) -m pip install --disable-pip-version-check --no-input -r requirements.txt >> $(VENV_DIR).log 2>&1 || { \
		missing=$$(sed -n 's/^ERROR: No matching distribution found for //p' $(VENV_DIR).log | head -n 1); \
		reason=$$(grep '^ERROR' $(VENV_DIR).log | tail -n 1); \
		if [ -n "$$missing" ]; then echo "make: the registry did not serve $$missing, so $(VENV) was removed" >&2; \
		else echo "make: pip could not install requirements.txt, so $(VENV) was removed: $${reason:-see $(VENV_DIR).log}" >&2; fi; \
		rm -rf $(VENV_DIR); exit 1; }
	@cp requirements.txt $@

# schematics
netlists: $(SCHEMATICS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch | $(HOME)/.xschem
	@mkdir -p build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# a block's netlist holds its primitives' schematics
$(BLOCKS:%=build/netlist/%.spice): $(wildcard xschem/*.sch xschem/*.sym)

# xschem exits without a netlist when this folder is missing
$(HOME)/.xschem:
	mkdir -p $@

# layouts
layouts: $(CELLS:%=build/gds/%.gds) build/gds/mixer_unit.gds build/gds/mixer_bias.gds

build/gds/diff_pair_%.gds: comseg/primitives/diff_pair.py $(LIBRARY) | $(VENV_READY)
	$(PYTHON) -m comseg.primitives.diff_pair --out build/gds diff_pair_$*

build/gds/current_mirror_%.gds: comseg/primitives/current_mirror.py $(LIBRARY) | $(VENV_READY)
	$(PYTHON) -m comseg.primitives.current_mirror --out build/gds current_mirror_$*

build/gds/switch_column_%.gds: comseg/primitives/switch_column.py $(LIBRARY) | $(VENV_READY)
	$(PYTHON) -m comseg.primitives.switch_column --out build/gds switch_column_$*

build/gds/guard_ring_%.gds: $(LIBRARY) | $(VENV_READY)
	$(PYTHON) -m comseg.primitives.guard_ring --out build/gds guard_ring_$*

build/gds/tap_strip_%.gds: comseg/primitives/tap_strip.py $(LIBRARY) | $(VENV_READY)
	$(PYTHON) -m comseg.primitives.tap_strip --out build/gds tap_strip_$*

build/gds/unit_array_%.gds: comseg/primitives/unit_array.py $(LIBRARY) | $(VENV_READY)
	$(PYTHON) -m comseg.primitives.unit_array --out build/gds unit_array_$*

# the unit is placed from the primitives' built layouts and tiled 2 x 2 in the same step
UNIT_PRIMITIVES = diff_pair_u switch_column_n1 switch_column_nc switch_column_nd switch_column_pi \
	switch_column_p2 guard_ring_sub_l

build/gds/mixer_unit.gds: comseg/blocks/mixer_unit.py comseg/primitives/unit_array.py $(LIBRARY) \
		$(UNIT_PRIMITIVES:%=build/gds/%.gds) | $(VENV_READY)
	$(PYTHON) -m comseg.blocks.mixer_unit --out build/gds

build/gds/mixer_unit_2x2.gds: build/gds/mixer_unit.gds

# the bias cell is placed from the primitives' built layouts, with the unit's router
BIAS_PRIMITIVES = current_mirror_p8 diff_pair_r switch_column_n1

build/gds/mixer_bias.gds: comseg/blocks/mixer_bias.py comseg/blocks/mixer_unit.py $(LIBRARY) \
		$(BIAS_PRIMITIVES:%=build/gds/%.gds) | $(VENV_READY)
	$(PYTHON) -m comseg.blocks.mixer_bias --out build/gds

# studies; the common-mode sweep maps the gain over fixed common modes and runs on demand
studies: build/studies/segmented.csv build/studies/common_mode.txt

build/studies/segmented.csv: comseg/studies/segmented.py comseg/spectrum.py | $(VENV_READY)
	@mkdir -p build/studies
	$(PYTHON) -m comseg.studies.segmented --csv $@

COMMON_MODE_INPUTS = $(wildcard comseg/studies/common_mode/*.py) comseg/spectrum.py comseg/sizing.py benches/common_mode.sp \
	build/netlist/mixer_stack.spice build/netlist/mixer_bias.spice \
	build/gds/diff_pair_u.gds build/gds/switch_column_nc.gds build/gds/current_mirror_p8.gds \
	build/gds/switch_column_n1.gds build/gds/diff_pair_r.gds

# the design point at every corner, which fails when a unit budget is missed
build/studies/common_mode.txt: $(COMMON_MODE_INPUTS) | $(VENV_READY)
	@mkdir -p build/studies
	$(PYTHON) -m comseg.studies.common_mode --no-sweep > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@
	@grep -E "^(least|greatest)" $@

# the design point with the extracted unit in place of the stack, at every corner, in Magic's view
# of the LO switch terminals and with each set to its contacts in parallel; a missed budget fails
unit-study: build/studies/common_mode_unit_magic.txt build/studies/common_mode_unit_contacts.txt

build/studies/common_mode_unit_%.txt: $(COMMON_MODE_INPUTS) benches/common_mode_unit.sp build/gds/mixer_unit.gds \
		build/netlist/mixer_unit.spice | $(VENV_READY)
	@mkdir -p build/studies
	$(PYTHON) -m comseg.studies.common_mode --no-sweep --unit-extracted --jobs 4 --view $* \
		--runs build/studies/common_mode_unit_$*_runs > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@
	@grep -E "^(least|greatest)" $@

sweep: build/studies/common_mode.csv

build/studies/common_mode.csv: $(COMMON_MODE_INPUTS) | $(VENV_READY)
	@mkdir -p build/studies
	$(PYTHON) -m comseg.studies.common_mode --csv $@

# the unbalanced-pair case of the design review: a copy of the project with one finger fewer on
# one side of XP1, drawn and extracted, and the LO feedthrough bench at the corners the review records
UNBALANCED = build/unbalanced_pair
UNBALANCED_CORNERS = tt ss_hot

unbalanced-pair: | $(VENV_READY)
	rm -rf $(UNBALANCED)
	mkdir -p $(UNBALANCED)
	git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t $(UNBALANCED)
	patch -d $(UNBALANCED) -p1 --quiet < tests/faults/unbalanced_pair.patch
	@# the copy's files are newer than the environment, which it must use as it is
	$(MAKE) --no-print-directory -C $(UNBALANCED) VENV=$(VENV_DIR) -o $(VENV_READY) layouts netlists
	@# signoff sim exits 1 on the missed row that the case exists to show, so the figures line decides
	cd $(UNBALANCED) && for corner in $(UNBALANCED_CORNERS); do \
		signoff sim signoff/mixer_unit.toml lo_feedthrough --corner $$corner --samples 0 \
			> $$corner.log 2>&1; cat $$corner.log; \
		grep -q "^lo_feedthrough $$corner: .*leak_zero_dbc=" $$corner.log || exit 1; \
	done

# the committed plots, made by the study modules and from the unit's layout
plots: build/gds/mixer_unit.gds build/gds/mixer_bias.gds | $(VENV_READY)
	$(PYTHON) -m comseg.studies.segmented --plots doc/studies
	$(PYTHON) -m comseg.plot_layout build/gds/mixer_unit.gds doc/mixer_unit_layout.png
	$(PYTHON) -m comseg.plot_layout build/gds/mixer_bias.gds doc/mixer_bias_layout.png

# the unit's datasheet table from the last sign-off run of the unit; RUN names that run
datasheet: | $(VENV_READY)
	@test -n "$(RUN)" || { echo "make datasheet: give the run's name, as RUN=\"signoff run at COMMIT\"" >&2; exit 1; }
	$(PYTHON) -m comseg.datasheet signoff/mixer_unit.toml build/signoff/mixer_unit/spec/values.csv \
		--run "$(RUN)" --out doc/mixer_unit_datasheet.rst

# tests and sign-off
test: all | $(VENV_READY)
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory rings tap-lvs hierarchy
	$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

pytest: all | $(VENV_READY)
	$(PYTHON) -m pytest -q

# guard-ring check on every built layout
rings: layouts | $(VENV_READY)
	$(PYTHON) -m comseg.checks.guard_ring $(CELLS:%=build/gds/%.gds) build/gds/mixer_unit.gds build/gds/mixer_unit_2x2.gds \
		build/gds/mixer_bias.gds

# signoff's lvs refuses a schematic without devices, so rings and strips are matched here
tap-lvs: layouts netlists | $(VENV_READY)
	$(PYTHON) -m comseg.checks.tap_lvs $(RINGS) $(STRIPS)

# the unit's and the bias cell's own levels hold primitive cells only, in netlist and layout
hierarchy: build/netlist/mixer_unit.spice build/gds/mixer_unit.gds build/netlist/mixer_bias.spice layouts | $(VENV_READY)
	$(PYTHON) -m comseg.checks.hierarchy build/netlist/mixer_unit.spice mixer_unit --layout build/gds/mixer_unit.gds
	$(PYTHON) -m comseg.checks.hierarchy build/netlist/mixer_bias.spice mixer_bias --layout build/gds/mixer_bias.gds

signoff: $(CONFIGS:%=signoff-%)

signoff-%: all | $(VENV_READY)
	signoff run signoff/$*.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV_DIR) $(VENV_DIR).log
