# corduo build and checks

PDK_ROOT ?= /opt/pdk

# Python from a virtual environment under build/, made from requirements.txt
# The machine's python3 may refuse pip installs (PEP 668), so every target runs the environment's.
# Its bin folder comes first on PATH, so the signoff benches' "python3" posts and commands, which
# signoff starts through bash with the PATH that it was given, run on it too. The environment is
# made from the python3 on PATH, or from its base interpreter where that is a virtual environment.
SYSTEM_PYTHON := $(shell python3 -c 'import sys; print(sys._base_executable)' 2>/dev/null)
VENV := build/venv
VENV_READY := $(VENV)/requirements.txt
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac24 ac52 noise24 noise52 power stability bandswitch offbias driver standby offgain wake24 wake52 wake_signal

.PHONY: all venv gmid model model-params results check test signoff pending offcap crossings layout layout-png datasheet sparams p1db-record wake-reference-record blocker clean

all: venv gmid model results

# the virtual environment, made again when requirements.txt changes
# The copy of requirements.txt marks an environment whose installs finished.
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "venv: no python3 on PATH"; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# every target that runs Python, or signoff's Python posts, waits for the environment
results test signoff crossings datasheet sparams p1db-record wake-reference-record blocker model-params: | $(VENV_READY)

# gm/ID tables that the sizes come from
gmid: build/gmid/nmos_l0.13u_tt.csv

build/gmid/nmos_l0.13u_tt.csv: scripts/gmid.py | $(VENV_READY)
	$(PYTHON) scripts/gmid.py --out build/gmid

# every bench once at the typical corner, as a table, RESULTS_JOBS benches at a time
RESULTS_JOBS ?= 4

results: gmid layout model
	$(PYTHON) scripts/results.py --corner tt --jobs $(RESULTS_JOBS) $(BENCHES)

# the test command
# pytest runs beside the sign-off, into its own log, which is printed once both have ended.
check: gmid layout model | $(VENV_READY)
	@mkdir -p build/logs; \
	echo "pytest -q tests, into build/logs/pytest.log"; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "== pytest -q tests"; cat build/logs/pytest.log; \
	$(MAKE) --no-print-directory pending; \
	[ $$tested -eq 0 ] && [ $$signed -eq 0 ]

test: model
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each into its own log, which is printed when it ends.
signoff: gmid layout model
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  echo "signoff run $$config, into $$log"; \
	  signoff run $$config -v > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; cat $$log; \
	done; \
	exit $$failed

# behavioural model, compiled for ngspice
model: build/model/corduo.osdi

build/model/corduo.osdi: model/corduo.va
	mkdir -p build/model
	openvaf $< -o $@

# the model's fitted parameters at every corner, into model/corduo.lib
# The model bench runs at each corner of the specification, two at a time, into build/model-params.
model-params: layout model
	$(PYTHON) scripts/model_params.py run --runs build/model-params --jobs 2
	$(PYTHON) scripts/model_params.py write --runs build/model-params --out model/corduo.lib

# drawn blocks, from the kit's PCells
DRAWN = lna_core bias_mirror switch_driver
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py | $(VENV_READY)
	$(PYTHON) layout/$*.py --out $@

# pictures of the drawn blocks for the README and the datasheet
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: layout/plot.py build/gds/%.gds | $(VENV_READY)
	$(PYTHON) layout/plot.py build/gds/$*.gds $@

pending:
	@echo "Open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(none)"

# off-state capacitance of one switch unit against its width
offcap:
	mkdir -p build/offcap
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/offcap/
	sed 's|/opt/pdk|$(PDK_ROOT)|' benches/unit_offcap.sp > build/offcap/unit_offcap.sp
	cd build/offcap && PDK=ihp-sg13g2 ngspice -b unit_offcap.sp | grep -E '^[a-z_0-9]+ = ' | tee offcap.txt

# the benches of the whole circuit at the corner crossings, into doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py

# datasheet plots from a signoff run folder, or several single-bench folders
# Set RECORDS=required once the compression and blocker records are made, so a missing one fails.
# The plots name the run's commit, HEAD of the git repository that holds the run unless
# DATASHEET_COMMIT names it, and its command, signoff run of the configuration in its report.json
# unless DATASHEET_COMMAND names it, as it must for folders of signoff sim.
DATASHEET_RUN ?= build/signoff/corduo
DATASHEET_COMMIT ?=
DATASHEET_COMMAND ?=
RECORDS ?= optional

datasheet:
	$(if $(filter-out optional required,$(RECORDS)),$(error RECORDS is optional or required, not $(RECORDS)))
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) --out doc $(if $(filter required,$(RECORDS)),--expect-records) \
	  $(if $(DATASHEET_COMMIT),--commit "$(DATASHEET_COMMIT)") $(if $(DATASHEET_COMMAND),--command "$(DATASHEET_COMMAND)")

# S-parameter files of the Q-10 variant in both states at every corner, with the core extracted
# The AC runs of the sparams record are those of the stability bench, without its ring-down.
SPARAMS_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
SPARAMS_RUN := signoff sim records/corduo_records.toml sparams --corner $(SPARAMS_CORNERS) --samples 0 -j 2 --out build/sparams/run

sparams: layout model
	rm -rf build/sparams
	$(SPARAMS_RUN)
	$(PYTHON) scripts/sparams.py --run build/sparams/run --corners $(SPARAMS_CORNERS) --out build/sparams \
	  --command "make sparams, which ran $(SPARAMS_RUN)"

# transistor power sweeps at tt and ff_hot, outside CI, into build/records/p1db.txt, with the
# model's sweep at the same corners beside them
# Both corners run side by side, one ngspice thread each. The operating point bench gives the
# saturation voltages from the schematic, because the extracted devices lose their names.
P1DB_CORNERS := tt ff_hot

p1db-record: layout model
	mkdir -p build/records
	@for corner in $(P1DB_CORNERS); do \
	  echo "p1db-record: signoff sim records/corduo_records.toml p1db --corner $$corner --samples 0"; \
	  ( /usr/bin/time -f "%U s user CPU, %e s wall" -o build/records/p1db_$$corner.time \
	      signoff sim records/corduo_records.toml p1db --corner $$corner --samples 0 --out build/records/p1db_$$corner \
	      > build/records/p1db_$$corner.log 2>&1; \
	    echo $$? > build/records/p1db_$$corner.status; \
	    /usr/bin/time -f "%U s user CPU, %e s wall" -o build/records/operating_point_$$corner.time \
	      signoff sim records/corduo_records.toml operating_point --corner $$corner --samples 0 --schematic \
	      --out build/records/operating_point_$$corner > build/records/operating_point_$$corner.log 2>&1; \
	    echo $$? > build/records/operating_point_$$corner.status; \
	    /usr/bin/time -f "%U s user CPU, %e s wall" -o build/records/model_$$corner.time \
	      signoff sim signoff/corduo.toml model --corner $$corner --samples 0 \
	      --out build/records/model_$$corner > build/records/model_$$corner.log 2>&1; \
	    echo $$? > build/records/model_$$corner.status ) & \
	done; wait
	$(PYTHON) records/record_p1db.py build/records $(P1DB_CORNERS)

# wake-up into the 2.4 GHz state with the reference stopped in power-down, at every corner, outside
# CI, beside the wake24 bench, whose reference runs through power-down, into build/records
# Two corners run side by side, one ngspice thread each. WAKE_REFERENCE_RECORDS and
# WAKE_REFERENCE_SIGNOFF name the configurations, such as copies with a block as schematic.
WAKE_REFERENCE_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
WAKE_REFERENCE_RECORDS ?= records/corduo_records.toml
WAKE_REFERENCE_SIGNOFF ?= signoff/corduo.toml

wake-reference-record: layout model
	mkdir -p build/records
	PYTHONPATH=. $(PYTHON) -c 'from measure import provenance; print(provenance.described("."))' \
	  > build/records/wake_reference.commit
	@printf '%s\n' $(WAKE_REFERENCE_CORNERS) | xargs -P 2 -I CORNER sh -c '\
	  for run in "$(WAKE_REFERENCE_RECORDS) wake_reference" "$(WAKE_REFERENCE_SIGNOFF) wake24"; do \
	    set -- $$run; out=build/records/$$2_CORNER; \
	    echo "wake-reference-record: signoff sim $$1 $$2 --corner CORNER --samples 0"; \
	    rm -rf $$out; \
	    /usr/bin/time -f "%U s user CPU, %e s wall" -o $$out.time \
	      signoff sim $$1 $$2 --corner CORNER --samples 0 --out $$out > $$out.log 2>&1; \
	    echo $$? > $$out.status; \
	  done'
	$(PYTHON) records/record_wake_reference.py build/records $(WAKE_REFERENCE_CORNERS) \
	  --records $(WAKE_REFERENCE_RECORDS) --signoff $(WAKE_REFERENCE_SIGNOFF) \
	  --commit "$$(cat build/records/wake_reference.commit)" \
	  --command "make wake-reference-record WAKE_REFERENCE_RECORDS=$(WAKE_REFERENCE_RECORDS) WAKE_REFERENCE_SIGNOFF=$(WAKE_REFERENCE_SIGNOFF)"

# blocker records at tt, each state under the other band's tone: the model's sweep, one transistor point
# The command times include signoff's extraction of the drawn blocks.
BLOCKER_OUT := build/records
BLOCKER_RUNS := records/corduo_records.toml --corner tt --samples 0

blocker: layout model
	mkdir -p $(BLOCKER_OUT)
	/usr/bin/time -f "%U %S" -o $(BLOCKER_OUT)/blocker_model.cpu \
	  signoff sim $(BLOCKER_RUNS) blocker --out $(BLOCKER_OUT)/blocker_tt
	/usr/bin/time -f "%U %S" -o $(BLOCKER_OUT)/blocker_spot.cpu \
	  signoff sim $(BLOCKER_RUNS) blocker_spot --out $(BLOCKER_OUT)/blocker_spot_tt
	PYTHONPATH=. $(PYTHON) records/blocker_summary.py --state low \
	  $(BLOCKER_OUT)/blocker_tt/spec/blocker/tt $(BLOCKER_OUT)/blocker_spot_tt/spec/blocker_spot/tt \
	  --model-cpu $(BLOCKER_OUT)/blocker_model.cpu --spot-cpu $(BLOCKER_OUT)/blocker_spot.cpu --out $(BLOCKER_OUT)
	/usr/bin/time -f "%U %S" -o $(BLOCKER_OUT)/blocker_5g2_model.cpu \
	  signoff sim $(BLOCKER_RUNS) blocker_5g2 --out $(BLOCKER_OUT)/blocker_5g2_tt
	/usr/bin/time -f "%U %S" -o $(BLOCKER_OUT)/blocker_5g2_spot.cpu \
	  signoff sim $(BLOCKER_RUNS) blocker_spot_5g2 --out $(BLOCKER_OUT)/blocker_spot_5g2_tt
	PYTHONPATH=. $(PYTHON) records/blocker_summary.py --state high \
	  $(BLOCKER_OUT)/blocker_5g2_tt/spec/blocker_5g2/tt $(BLOCKER_OUT)/blocker_spot_5g2_tt/spec/blocker_spot_5g2/tt \
	  --model-cpu $(BLOCKER_OUT)/blocker_5g2_model.cpu --spot-cpu $(BLOCKER_OUT)/blocker_5g2_spot.cpu --out $(BLOCKER_OUT)

clean:
	rm -rf build
