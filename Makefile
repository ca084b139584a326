PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test pytest signoff demo layout layout-images clean

all: netlists

netlists: spice/smidgeram_array.spice spice/smidgeram_row_decoder.spice \
          spice/smidgeram_column_decoder.spice benches/checkerboard.sp

spice/smidgeram_array.spice: spice/gen_array.py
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

signoff: netlists
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# One checkerboard run at typical: 8 words written and read back.
demo: netlists
	signoff sim signoff/smidgeram.toml checkerboard --corner typical --samples 0 \
	  --at column_select=0 --at inverse=0 --at row_half=0

# The drawn core. KLayout finds the kit's PCells through KLAYOUT_PATH.
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/smidgeram_array.gds

build/layout/smidgeram_array.gds: layout/smidgeram_array.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -t -rd output=$@ -r layout/smidgeram_array.py

layout-images: build/layout/smidgeram_array.gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -t -rd gds=$< -r layout/snapshot.py

clean:
	rm -rf build spec
