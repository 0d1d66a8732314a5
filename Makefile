# gucap build

SHELL := /bin/bash

SET ?= full
VENV := build/venv/bin/python
PYTHON ?= $(VENV)
# build the virtual environment only where make uses it
INTERPRETER := $(if $(filter $(VENV),$(PYTHON)),build/venv/installed)
GUCAP := PYTHONPATH=$(CURDIR) $(PYTHON) -m gucap
# the make run that holds build/SET/lock from its first gucap step to its end; sub-makes keep the top one's
ifeq ($(MAKELEVEL),0)
export GUCAP_OWNER := $(shell echo $$PPID)
endif
# the code and inputs of each step; a change runs that step and every step after it again
SIMULATION := gucap/__init__.py gucap/__main__.py gucap/characterise.py gucap/corners.py gucap/deck.py gucap/kit.py \
	gucap/liberty_read.py gucap/logic.py gucap/measure.py gucap/pool.py gucap/tables.py $(wildcard gucap/decks/*) \
	$(wildcard corners/*.toml) $(wildcard cells/$(SET).toml) signoff/gucap.limits.toml
WRITING := gucap/attributes.py gucap/liberty.py gucap/miller.py gucap/ranges.py gucap/settled.py
PLAYBACK := gucap/playback.py
SENSITIVITY := gucap/sensitivity.py
# the code of the checks, which make checks runs every time
CHECKING := gucap/consistency.py gucap/path.py gucap/pending.py gucap/readback.py gucap/reference.py gucap/sta.py

.PHONY: all lib test unit consistency checks sensitivity signoff pending clean FORCE

all: lib

build/venv/installed: requirements.txt
	python3 -m venv build/venv
	$(VENV) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# end with what was written and what was left out
lib: build/$(SET)/lib.stamp
	@$(GUCAP) summary --set $(SET)

# the kit's place, the digest of each kit file and of each corner file; rewritten only where it changed
build/$(SET)/inputs.txt: FORCE | $(INTERPRETER)
	$(GUCAP) inputs --set $(SET)

build/$(SET)/characterised.stamp: $(SIMULATION) build/$(SET)/inputs.txt | $(INTERPRETER)
	rm -f $@ build/$(SET)/written.stamp build/$(SET)/played.stamp build/$(SET)/lib.stamp
	$(GUCAP) characterise --set $(SET)
	touch $@

build/$(SET)/written.stamp: build/$(SET)/characterised.stamp $(WRITING)
	rm -f $@ build/$(SET)/played.stamp build/$(SET)/lib.stamp
	$(GUCAP) write --set $(SET)
	touch $@

build/$(SET)/played.stamp: build/$(SET)/written.stamp $(PLAYBACK)
	rm -f $@ build/$(SET)/lib.stamp
	$(GUCAP) playback --set $(SET)
	touch $@

build/$(SET)/lib.stamp: build/$(SET)/played.stamp
	rm -f $@
	$(GUCAP) merge --set $(SET)
	touch $@

unit: | $(INTERPRETER)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -p no:cacheprovider --ignore=tests/built tests

# the sensitivity stage: the set at 27 points of supply, temperature and process
sensitivity: build/$(SET)/sensitivity.stamp

build/$(SET)/sensitivity.stamp: build/$(SET)/lib.stamp $(SENSITIVITY)
	rm -f $@
	$(GUCAP) sensitivity --set $(SET)
	touch $@

# the left-out parts of a built set against the pending list
consistency: lib
	$(GUCAP) consistency --set $(SET)

# the checks that gucap owns on a built set, and the slow-net chain on a set of its own at brown_out
checks: consistency sensitivity
	$(GUCAP) reference --set $(SET)
	$(GUCAP) readback --set $(SET)
	$(MAKE) lib SET=chain
	GUCAP_SET=$(SET) PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -p no:cacheprovider -s tests/built

signoff: lib
	signoff run signoff/gucap.toml -D set=$(SET)

pending: | $(INTERPRETER)
	$(GUCAP) pending

# unit tests, the ci set at every corner, the checks that gucap owns, sign-off, then the pending list;
# each stage prints its wall time
test:
	@SECONDS=0; $(MAKE) unit && echo "== unit tests took $$SECONDS s"
	@SECONDS=0; $(MAKE) lib SET=ci && echo "== ci build took $$SECONDS s"
	@SECONDS=0; $(MAKE) checks SET=ci && echo "== own checks took $$SECONDS s"
	@SECONDS=0; status=0; signoff run signoff/gucap.toml -D set=ci || status=$$?; \
	echo "== signoff took $$SECONDS s"; \
	echo "signoff/pending:"; $(GUCAP) pending || status=1; \
	exit $$status

# every set's build, the run folders, the failed runs, the fault kit and signoff's reports; the cache, the compiled
# step bound and the virtual environment stay
clean:
	[ ! -d build ] || find build -mindepth 1 -maxdepth 1 ! -name cache ! -name osdi ! -name venv -exec rm -rf {} +
