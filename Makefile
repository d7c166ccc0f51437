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
	signoff sim $(CFG) freq --corner tt
	signoff sim $(CFG) envelope --corner tt
	signoff sim $(CFG) power --corner tt
	$(PYTHON) -m meas.plots startup build/demo

plots:
	$(PYTHON) -m meas.plots all docs/img

review:
	bash runs/review.sh
