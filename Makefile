PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# CROSSINGS
# Each corner fixes its process, and --at sets the temperature and supply in place of the corner's own.
CROSSING_BENCHES := hold_snm write_margin keeper_ratio read_path phase_order
CROSSING_CORNERS := typical,slow_cold,fast_hot,sf_cold,fs_hot
CROSSING_TEMPS := 0,70
CROSSING_VDDS := 0.55,0.65

.PHONY: all netlists test pytest signoff demo crossings march layout layout-images clean

all: netlists

netlists: spice/smidgeram_array.spice spice/smidgeram_array_drawn.spice spice/smidgeram_row_decoder.spice \
          spice/smidgeram_column_decoder.spice benches/checkerboard.sp

spice/smidgeram_array.spice spice/smidgeram_array_drawn.spice: spice/gen_array.py spice/smidgeram_bitcell.spice \
  spice/smidgeram_read_column.spice
	$(PYTHON) spice/gen_array.py

spice/smidgeram_row_decoder.spice: spice/gen_row_decoder.py spice/gates.py
	cd spice && $(PYTHON) gen_row_decoder.py

spice/smidgeram_column_decoder.spice: spice/gen_column_decoder.py spice/gates.py
	cd spice && $(PYTHON) gen_column_decoder.py

benches/checkerboard.sp: benches/gen_macro_benches.py benches/macro_patterns.py
	cd benches && $(PYTHON) gen_macro_benches.py

# The whole check: unit tests, then every sign-off configuration.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# One checkerboard run at typical: 8 words written and read back, with the array extracted from its layout.
demo: netlists layout
	signoff sim signoff/smidgeram.toml checkerboard --corner typical --samples 0 \
	  --at column_select=0 --at inverse=0 --at row_half=0

# The shortest bench of each block at every process, temperature and supply, without mismatch.
# signoff sim also exits non-zero when a figure misses a row's limit, which is a finding here and not a
# failure, so the table decides the status and fails on any combination that gave no figure.
crossings: netlists layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "== signoff sim $$bench"; \
	  signoff sim signoff/smidgeram.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	    --at temp=$(CROSSING_TEMPS) --at vdd=$(CROSSING_VDDS) -j $(JOBS) --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1; \
	  echo "exit $$?" >> build/crossings/$$bench.log; \
	  tail -n 2 build/crossings/$$bench.log; \
	done
	$(PYTHON) benches/crossings_table.py build/crossings $(CROSSING_BENCHES) \
	  --corners $(CROSSING_CORNERS) --temps $(CROSSING_TEMPS) --vdds $(CROSSING_VDDS)

# MARCH
# March C- over all 64 words at typical, in segments that each start from the fault-free state. The
# segments are benches of a configuration typed out into build/march, outside signoff/, so that CI never
# runs them. A segment's exit status is kept for the summary, which gives the verdict of the whole run.
# The folder is emptied first except for make.log, which a run in the background may be writing.
MARCH := build/march
MARCH_JOBS = $(if $(filter command line environment%,$(origin JOBS)),$(JOBS),4)

march: netlists layout
	mkdir -p $(MARCH) && find $(MARCH) -mindepth 1 -maxdepth 1 ! -name make.log -exec rm -rf {} +
	$(PYTHON) benches/gen_march.py --out $(MARCH)
	{ git rev-parse HEAD; git status --porcelain; } > $(MARCH)/commit
	date +%s > $(MARCH)/started
	ls $(MARCH)/seg*.sp | sed 's|.*/||; s|\.sp$$||' | xargs -P $(MARCH_JOBS) -n 1 sh -c \
	  '/usr/bin/time -f "%U %S %e" -o $(MARCH)/$$1.time \
	     signoff sim $(MARCH)/march.toml $$1 --corner typical --samples 0 --out $(MARCH)/$$1 \
	     > $(MARCH)/$$1.log 2>&1; \
	   status=$$?; echo $$status > $(MARCH)/$$1.exit; echo "$$1 exit $$status at $$(date +%T)"' segment
	date +%s > $(MARCH)/finished
	$(PYTHON) benches/march_summary.py $(MARCH) --record doc/march.md --command "make march JOBS=$(MARCH_JOBS)"

# The drawn core. KLayout finds the kit's PCells through KLAYOUT_PATH.
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/smidgeram_array.gds

build/layout/smidgeram_array.gds: layout/smidgeram_array.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -t -rd output=$@ -r layout/smidgeram_array.py

layout-images: build/layout/smidgeram_array.gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -t -rd gds=$< -r layout/snapshot.py

clean:
	rm -rf build spec
