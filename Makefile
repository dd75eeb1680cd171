SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: main test unit signoff thresholds layout extract crossings mismatch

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

# records outside CI, written to doc/ (failures too)
crossings: extract
	signoff sim benches/crossings.toml switch_on drain bias startup \
	  --corner ss_hot,ff_cold,ss_cold_passives_low,ff_hot_passives_high --samples 0 --out build/crossings/blocks \
	  | tee build/crossings.log
	signoff sim benches/crossings.toml switch_on --corner tt,ss_cold,ff_hot,ss_hot,ff_cold \
	  --at vdd=1.0,5.0 --samples 0 --out build/crossings/rails_h | tee -a build/crossings.log
	signoff sim benches/crossings.toml switch_on --corner tt,ss_cold,ff_hot,ss_hot,ff_cold \
	  --at vpk_l=1.0,5.0 --samples 0 --out build/crossings/rails_l | tee -a build/crossings.log
	python3 tools/record.py switch_on hs_h_mv,hs_l_mv,ls_h_mv,ls_l_mv,hs_h_off_mv,hs_l_off_mv,ls_h_off_mv,ls_l_off_mv \
	  drain drain_h_na,drain_l_na bias start_pct,static_na startup cycles_90,final_v \
	  < build/crossings.log > build/crossings.md

mismatch: extract
	signoff sim benches/mismatch.toml efficiency_h efficiency_l --corner ss_cold,ff_hot --samples 8 \
	  --out build/mismatch | tee build/mismatch.log
	python3 tools/record.py samples build/mismatch/spec eff_pct,reverse_pct,share_pct,hs_toggles,ls_toggles \
	  > build/mismatch.md
