SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: main test unit signoff thresholds layout extract

# range H four-channel bench at the typical corner
main: extract
	signoff sim signoff/klara.toml efficiency_h --corner tt

# the project's tests, then the whole sign-off
test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

signoff: extract
	signoff run signoff/klara_channel.toml
	signoff run signoff/klara.toml
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending

thresholds:
	tools/thresholds.sh

# drawn channel: build/layout/klara_channel.gds
layout:
	rm -f build/layout/klara_channel.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/klara_channel.tcl </dev/null
	test -s build/layout/klara_channel.gds

# Magic's netlist of the channel, matched, then its fingers merged; both sign-off
# configurations simulate the merged netlist
extract: layout
	rm -f build/extracted/klara_channel.spice build/extracted/klara_channel.merged.spice
	signoff extract signoff/klara_channel.toml klara_channel -D merged=
	python3 layout/merge_fingers.py build/extracted/klara_channel.spice build/extracted/klara_channel.merged.spice
