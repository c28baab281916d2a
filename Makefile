PYTHON ?= python3

# the sizing tests run a process a core, so BLAS keeps to one thread in each
export OPENBLAS_NUM_THREADS := 1

TABLES := build/tables
SIZES := build/sizing/sizes.json
GDS := build/gds/gs_core.gds
CORE_CELLS := cells/gs_input_stage.spice cells/gs_output_stage.spice cells/gs_compensation.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function supply pd_current wakeup settle thd gain_change overload loop loop_schematic noise offset

.PHONY: all tables size figures test unit signoff clean layout layout-png crossings sizer-table curves datasheet records

# a target whose recipe fails leaves no file behind, so a layout over its budget is drawn again
.DELETE_ON_ERROR:

all: size figures

# rebuilt when the stamp in build/tables no longer matches the table files or sizing/tables.py
tables:
	$(PYTHON) -m sizing.tables --out $(TABLES) --if-stale

size: tables
	$(PYTHON) -m sizing --tables $(TABLES) --out $(SIZES)

# saturation margins of the schematic core at the headroom corners, outside CI
oppoint:
	$(PYTHON) -m reports.oppoint --out build/oppoint

# the sizer's predictions beside the typical-corner benches, into doc/sizer_table.rst
sizer-table: size $(GDS)
	$(PYTHON) -m reports.sizer_table --out build/sizer_table --table doc/sizer_table.rst

# typical-corner figures, one bench at a time, with gs_core from its layout; the gain -1 rows
# run their own setting
figures: $(GDS)
	@for bench in $(BENCHES); do \
		signoff sim signoff/giant_swing.toml $$bench --corner tt || exit 1; \
	done

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

unit: tables
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

layout:
	$(PYTHON) layout/gs_core.py --cells cells --out $(GDS)

$(GDS): layout/gs_core.py $(CORE_CELLS)
	$(PYTHON) layout/gs_core.py --cells cells --out $@

layout-png: layout
	$(PYTHON) layout/view.py $(GDS) doc/gs_core_layout.png

# each block's benches at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) -m reports.crossings --out build/crossings

# the datasheet's results and sizer tables, from the last signoff runs and make sizer-table
datasheet:
	$(PYTHON) -m reports.results_table --runs build/signoff --sizer doc/sizer_table.rst --datasheet doc/datasheet.rst

curves:
	$(PYTHON) -m reports.curves run --out build/curves
	$(PYTHON) -m reports.curves plot --runs build/curves --doc doc

# the model's long records at every corner, and the datasheet's plots of them, outside CI; the records and
# plots follow a failed corner so that its failure is recorded, and the target fails at the end
records:
	status=0; \
	$(PYTHON) -m model.records run --out build/records || status=1; \
	$(PYTHON) -m model.records records --runs build/records --doc doc/records.rst || status=1; \
	$(PYTHON) -m model.plots --records build/records --doc doc || status=1; \
	exit $$status

clean:
	rm -rf build
