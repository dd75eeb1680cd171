SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: main test unit signoff thresholds cost

# range H four-channel bench at the typical corner
main:
	signoff sim signoff/klara.toml efficiency_h --corner tt

# the project's tests, then the whole sign-off
test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

signoff:
	signoff run signoff/klara.toml
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending

thresholds:
	tools/thresholds.sh
