# Viotick: the sustaining circuit's benches, tests and sign-off.
#   make demo    the oscillator at tt: frequency error, swing, power, and a start-up plot
#   make test    the measurement code's and the bench resonator's tests (pytest)
#   make check   make test, then the whole sign-off (signoff run); CI's command
#   make sim B=bench [C=corner]   one bench at one corner while designing
#   make review  the design review's extra runs at their corners (docs/review.md), recorded in runs/
PYTHON ?= python3
C ?= tt
CFG = signoff/viotick.toml

.PHONY: demo test check sim review plots

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CFG)

sim:
	signoff sim $(CFG) $(B) --corner $(C)

demo:
	signoff sim $(CFG) freq envelope power startup --corner tt --out build/demo
	$(PYTHON) -m meas.plots startup build/demo/spec/startup/tt build/demo/startup.png
	@echo "start-up plot: build/demo/startup.png"

# the README's plots, from a sign-off run's tt benches (make check first, or RUN=build/demo)
RUN ?= build/signoff/viotick
plots:
	$(PYTHON) -m meas.plots startup $(RUN)/spec/startup/tt docs/img/startup_tt.png
	$(PYTHON) -m meas.plots envelope $(RUN)/spec/envelope/tt docs/img/envelope_tt.png

review:
	bash runs/review.sh
