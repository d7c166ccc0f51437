# Viotick benches, tests and sign-off

PYTHON ?= python3
VENV = .venv
C ?= tt
CFG = signoff/viotick.toml
CONFIGS = signoff/viotick.toml signoff/vt_ca.toml

# python3 is the environment's in every recipe, and in signoff's post steps
WITH_VENV = PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: setup demo test check sim review plots deadcore gds layout-png crossings

setup: $(VENV)/requirements.txt

# make the environment; install again only when requirements.txt changes
$(VENV)/requirements.txt: requirements.txt
	@echo "== set up $(VENV) from requirements.txt"
	test -x $(VENV)/bin/python3 || $(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/python3 -m pip install --disable-pip-version-check --progress-bar off -r requirements.txt
	cp requirements.txt $@

test: setup
	$(WITH_VENV) python3 -m pytest -v tests

# build vt_ca's GDS from its Magic script (never committed)
gds:
	bash layout/build.sh

# run the sign-off on every configuration; fail if any ends in FAIL
check: test gds
	@status=0; for cfg in $(CONFIGS); do \
	  echo "== signoff run $$cfg"; \
	  $(WITH_VENV) signoff run $$cfg || status=1; \
	done; exit $$status

sim: setup gds
	$(WITH_VENV) signoff sim $(CFG) $(B) --corner $(C)

demo: setup gds
	$(WITH_VENV) signoff sim $(CFG) freq envelope power startup --corner tt --out build/demo
	$(WITH_VENV) python3 -m meas.plots startup build/demo/spec/startup/tt build/demo/startup.png
	@echo "start-up plot: build/demo/startup.png"

# draw the datasheet's plots from a sign-off run's tt benches and values.csv; COMMIT names the
# run's commit in the titles (default: the work tree's HEAD)
RUN ?= build/signoff/viotick
COMMIT ?=
plots: setup
	$(WITH_VENV) COMMIT="$(COMMIT)" python3 -m meas.plots all $(RUN) doc/img

# the review runs, each step into runs/review-STEP.md; STEPS= picks some
review: setup gds
	$(WITH_VENV) bash runs/review.sh $(STEPS)

# each block's shortest bench at the crossings of the specification's ranges
crossings: setup gds
	$(WITH_VENV) bash runs/crossings.sh

# draw the layout picture from the GDS
layout-png: gds
	$$PYTHON_EXE layout/png.py

deadcore:
	bash runs/deadcore.sh
