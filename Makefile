PYTHON ?= python3
# The kit's default place, as in .ci/run; KLayout, ngspice and signoff all look under it.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no ihp-sg13g2 kit: set PDK_ROOT to the folder that does)
endif
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# CROSSINGS
# Each corner fixes its process, and --at sets the temperature and supply in place of the corner's own.
CROSSING_BENCHES := hold_snm write_margin keeper_ratio read_path phase_order lead_order
CORNERS := typical,slow_cold,fast_hot,sf_cold,fs_hot
comma := ,
CROSSING_CORNERS := $(CORNERS)
CROSSING_TEMPS := 0,70
CROSSING_VDDS := 0.55,0.65

# MODEL
# The model's testbench at each corner, compiled against that corner's parameter file.
MODEL_CORNERS := $(subst $(comma), ,$(CORNERS))
MODEL_PARAMS ?= model/params
MODEL_TIME_LIMIT_S := 300

.PHONY: all netlists test pytest model model-test signoff demo crossings plots march layout layout-images clean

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

# The whole check: unit tests, the model's testbench, then every sign-off configuration.
test: pytest model-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The committed parameter sets, from the block simulations of the model_parameters bench at every corner.
model: netlists layout
	signoff sim signoff/smidgeram.toml model_parameters --corner $(CORNERS) \
	  --samples 0 -j $(JOBS) --out build/model/characterise
	@for corner in $(MODEL_CORNERS); do \
	  mkdir -p model/params/$$corner; \
	  cp build/model/characterise/spec/model_parameters/$$corner/params/smidgeram_parameters.svh \
	    model/params/$$corner/ || exit 1; \
	done

# A corner fails on a missing parameter file, a failed compile or run, a time-out, a missing result
# line or any failure the testbench counts.
model-test:
	@status=0; \
	for corner in $(MODEL_CORNERS); do \
	  params=$(MODEL_PARAMS)/$$corner; \
	  out=build/model/$$corner; \
	  mkdir -p $$out; \
	  if [ ! -f $$params/smidgeram_parameters.svh ]; then \
	    echo "$$corner: FAIL, no $$params/smidgeram_parameters.svh"; status=1; continue; \
	  fi; \
	  if ! iverilog -g2012 -I $$params -o $$out/smidgeram_tb.vvp model/smidgeram_tb.sv model/smidgeram.sv \
	      > $$out/compile.log 2>&1; then \
	    cat $$out/compile.log; echo "$$corner: FAIL, compile"; status=1; continue; \
	  fi; \
	  timeout $(MODEL_TIME_LIMIT_S) vvp -n $$out/smidgeram_tb.vvp > $$out/smidgeram_tb.log 2>&1; \
	  code=$$?; \
	  access=$$(sed -n 's/^access_ns = //p' $$out/smidgeram_tb.log); \
	  standby=$$(sed -n 's/^standby_na = //p' $$out/smidgeram_tb.log); \
	  failures=$$(sed -n 's/^failures = //p' $$out/smidgeram_tb.log); \
	  if [ $$code -ne 0 ] || [ "$$failures" != 0 ] || [ -z "$$access" ] || [ -z "$$standby" ]; then \
	    grep -E 'FAIL|FATAL' $$out/smidgeram_tb.log; \
	    echo "$$corner: FAIL, exit $$code, failures $${failures:-missing}, log $$out/smidgeram_tb.log"; status=1; \
	  else \
	    printf '%-10s access %s ns, standby %s nA, failures %s\n' $$corner $$access $$standby $$failures; \
	  fi; \
	done; \
	exit $$status

# Ten slots, so that the ten corner checkerboard runs (the longest of the sign-off) run side by side. With one
# slot a core, two of them start only when the first eight end, which puts about 118 minutes on 8 cores against
# about 104 with ten slots (estimated from the CI run on commit a503071).
SIGNOFF_JOBS ?= 10
# The macro's configuration runs in front. Every other one (the drawn array's DRC, LVS, extraction and row, a
# few minutes on one or two cores) runs beside it into its own log, which is printed when it ends, instead of
# after the macro's faults. Each writes only its own build/signoff/NAME folder. Any failure fails the target.
MACRO_CONFIG := signoff/smidgeram.toml
SIDE_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))

signoff: netlists layout
	@mkdir -p build/signoff-logs
	@pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run -j 2 $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(MACRO_CONFIG)"; \
	signoff run -j $(SIGNOFF_JOBS) $(MACRO_CONFIG); status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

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

# PLOTS
# The datasheet's figures, outside CI. Each bench runs into its own folder under build/plots, and doc/plots.py
# draws from the raw files and logs there. A bench runs again only when its deck, the netlists, the
# configuration or the layout change, so remove its log to repeat it.
PLOT_BENCHES := hold_snm write_margin read_access standby
PLOT_ARGS_hold_snm := --corner $(CORNERS) --at vdd=0.55
PLOT_ARGS_write_margin := --corner sf_cold
PLOT_ARGS_read_access := --corner $(CORNERS) --at vdd=0.55,0.65
PLOT_ARGS_standby := --corner $(CORNERS) --at temp=0,27,70

plots: $(PLOT_BENCHES:%=build/plots/%.log) build/layout/smidgeram_array.gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -t -rd gds=build/layout/smidgeram_array.gds -rd views=array \
	  -r layout/snapshot.py
	$(PYTHON) doc/plots.py build/plots

# signoff sim also exits non-zero when a figure misses a row's limit, so the log keeps the exit status
# and doc/plots.py fails on every run that gave no figure.
build/plots/%.log: benches/%.sp $(wildcard spice/*.spice) signoff/smidgeram.toml signoff/smidgeram.limits.toml \
  build/layout/smidgeram_array.gds | netlists
	@mkdir -p build/plots
	@echo "== signoff sim $* on commit $$(git rev-parse --short HEAD)"
	@{ echo "commit $$(git rev-parse HEAD)$$(git diff --quiet HEAD -- spice benches signoff layout || echo ', with local changes')"; \
	  echo "signoff sim signoff/smidgeram.toml $* $(PLOT_ARGS_$*) --samples 0 -j $(JOBS) --out build/plots/$*"; \
	  signoff sim signoff/smidgeram.toml $* $(PLOT_ARGS_$*) --samples 0 -j $(JOBS) --out build/plots/$* 2>&1; \
	  echo "exit $$?"; } > $@.part
	@mv $@.part $@
	@tail -n 2 $@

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
