PYTHON ?= python3.11
VENV := .venv
# the project's own source first, also in a copy of the project
RUN := PYTHONPATH=src $(VENV)/bin/python
RINGS ?= build/gds/*.gds

.PHONY: all cells comparator check test rings trim sizing reference removal load characterise crossings receiver_rc signoff datasheet comparator_datasheet model model_parameters model_speed clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(RUN) -m truma.build --out build
	$(RUN) designs/amplifier/amplifier.py build/spice/truma_amplifier.spice
	$(RUN) designs/amplifier/layout.py build
	$(MAKE) --no-print-directory comparator

comparator: $(VENV)/installed
	$(RUN) designs/comparator/comparator.py build/spice/truma_comparator.spice
	$(RUN) designs/comparator/layout.py build

test: $(VENV)/installed
	$(RUN) -m pytest -q tests

# one process a layout, numpy kept to one thread; prints the findings and a count of clean cells.
# the log is opened for appending, because parallel writers that share one offset can overwrite a line
rings: cells
	@: > build/rings.log; \
	ls $(RINGS) | OPENBLAS_NUM_THREADS=1 xargs -n 1 -P $$(nproc) env PYTHONPATH=src $(VENV)/bin/python -m truma.checks.rings >> build/rings.log; \
	status=$$?; \
	grep -v ': rings closed and tapped$$' build/rings.log; \
	echo "rings: $$(grep -c ': rings closed and tapped$$' build/rings.log) of $$(ls $(RINGS) | wc -l) cells closed and tapped"; \
	exit $$status

# the trim study: 1:1 nf4 mirrors over output finger width at the three corners, schematic view
trim: $(VENV)/installed
	$(RUN) designs/primitives/benches/trim.py build/trim
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/trim/.spiceinit
	cd build/trim && for corner in tt ss_cold ff_hot; do ngspice -b $$corner.sp > $$corner.log || exit 1; done
	@grep -h ratio_error_pct build/trim/*.log

# the amplifier's sizing; writes designs/amplifier/sizes.toml, doc/sizing.rst and its plot
sizing: $(VENV)/installed
	$(RUN) -m truma.sizing

# outside CI, on a committed tree: the binding rows at the three corners with iref at 8 to 12 uA, on the extracted
# netlist; writes the range into doc/sizing.rst
reference: cells
	$(RUN) -m truma.sizing.reference --jobs $(CROSSINGS_JOBS)

# outside CI: idd_pd at ff_hot with each power-down switch removed in turn, and with in left open
removal: $(VENV)/installed
	$(RUN) designs/amplifier/benches/removal.py build/removal

# outside CI: the extracted amplifier's output R and C at the corners, for the comparator's benches and load.csv
load: cells
	$(RUN) designs/comparator/load.py

# outside CI, on a committed tree: the comparator's operating points, loops, blanking and supply at the corners,
# written into doc/comparator.rst
characterise: comparator
	$(RUN) designs/comparator/characterise.py --jobs $(CROSSINGS_JOBS)

# outside CI: a block's benches with signoff sim at the corners and crossings of designs/BLOCK/crossings.toml,
# on a committed tree; writes doc/crossings/BLOCK.csv and the block's tables in doc/crossings.rst
CROSSINGS_JOBS ?= 4
crossings: cells
	@test -n "$(BLOCK)" || { echo "make crossings BLOCK=NAME, with NAME one of: $$(ls designs/*/crossings.toml | cut -d/ -f2 | xargs)"; exit 2; }
	$(RUN) -m truma.crossings run $(BLOCK) --jobs $(CROSSINGS_JOBS)

# outside CI: the receiver bench with wire resistance as well, at the three corners and at the threshold's worst
# crossing, against the sign-off's wire capacitance alone; about 16 min a case. signoff sim exits 1 when a row is
# missed or not measured, as the rows that it prints say, and any other code stops the study
receiver_rc: cells
	signoff sim designs/receiver/rc.toml receiver --corner tt,ss_cold,ff_hot --samples 0 -j $(CROSSINGS_JOBS) --out build/receiver_rc/corners || test $$? -eq 1
	signoff sim designs/receiver/rc.toml receiver --corner ff_hot --at vdd=1.89 --at vcm_level=0.85 --samples 0 --out build/receiver_rc/crossing || test $$? -eq 1

signoff: cells
	signoff run signoff/primitives.toml

# after signoff run signoff/amplifier.toml and signoff/receiver.toml on a committed design: doc/datasheet.rst and its
# plots from those runs, with the output bench, which no row reads, run here for its plot, and the model's tracking
datasheet: cells model
	signoff sim signoff/amplifier.toml output --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet
	$(RUN) -m truma.datasheet

# after signoff run signoff/comparator.toml and signoff/receiver.toml on a committed design:
# doc/comparator_datasheet.rst and its plot from those runs
comparator_datasheet: comparator
	$(RUN) -m truma.datasheet --block comparator

# the behavioural model: compiled by openvaf into build/model, run on the amplifier's benches at the three corners,
# and held to the last sign-off's figures
model: $(VENV)/installed
	$(RUN) designs/amplifier/model/track.py

# after signoff run signoff/amplifier.toml on a committed design: the model's parameters at each corner from that run
model_parameters: $(VENV)/installed
	$(RUN) designs/amplifier/model/parameters.py

# on a committed design: the speed bench's 100 us transient at tt timed on the extracted netlist and on the model,
# written into designs/amplifier/model/speed.csv for the datasheet
model_speed: cells
	$(RUN) designs/amplifier/model/track.py speed

# the tests come after the sign-offs, because the model's tracking test reads the amplifier's sign-off
check: cells
	signoff lock
	$(MAKE) --no-print-directory rings
	signoff run signoff/primitives.toml
	signoff run signoff/amplifier.toml
	signoff run signoff/comparator.toml
	signoff run signoff/receiver.toml
	$(RUN) -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
