CONFIG := signoff/nowtap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/nowtap_ctrl.vvp
RTL := rtl/nowtap_ctrl.sv benches/cosim/nowtap_ctrl_cosim.sv

PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/layout/integrator.gds
SCHEMATIC := spice/integrator.spice spice/frontend.spice spice/ota.spice

.PHONY: all rtl layout png typ corners crossings test unit signoff mc read wave logic flow datasheet

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# Integrator core, drawn from its schematic
layout: $(GDS)

$(GDS): layout/integrator.py $(SCHEMATIC)
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd out=$@ -r layout/integrator.py

# The committed picture of the core
png: layout/integrator.py $(SCHEMATIC)
	$(KLAYOUT) -rd out=$(GDS) -rd png=doc/integrator_layout.png -r layout/integrator.py

# Whole channel at typical, +100 mV raw conversion
typ: rtl layout
	signoff sim $(CONFIG) channel --corner tt

corners: rtl layout
	signoff sim $(CONFIG) channel ota startup hold threshold delay model wave

# Block benches where passives and transistors sit at opposite extremes, recorded outside CI
CROSSINGS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
crossings: rtl layout
	for corner in $(CROSSINGS); do signoff sim benches/crossings.toml ota startup hold threshold --corner $$corner || exit 1; done

unit:
	python3 -m pytest -q tests

# Every configuration at once: the channel's single-threaded measure run sets the wall time, so the other
# configurations run beside it and print their logs when it ends.
MAIN_CONFIG := signoff/nowtap.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff: rtl layout
	mkdir -p build/logs; status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do echo; cat build/logs/$$(basename $$config .toml).log; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: rtl unit signoff

# Reading in mV from a code pair, for example make read RAW=64 CAL=128
read:
	python3 -m model.read $(RAW) $(CAL)

# Mismatch of the integrator step, start value and comparator threshold into the model, for example make mc SEEDS=20
SEEDS ?= 20
mc: rtl layout
	signoff sim $(CONFIG) mc --corner tt --samples $(SEEDS)

# Aggressor testbench and the model's reconstruction at one corner, drawn into doc/, for example make wave CORNER=ss
CORNER ?= tt
wave: layout
	signoff sim $(CONFIG) wave --corner $(CORNER)
	python3 tools/plot_wave.py build/signoff/nowtap.sim.wave/spec/wave/$(CORNER) $(CORNER) doc/wave_$(CORNER).png

# The controller's self-checking testbench and reset test in Icarus
logic:
	signoff sim $(CONFIG) logic

# Tables and curves of doc/datasheet.md and the README from a whole run's folders, for example
# make datasheet SIGNOFF_BUILD=../ci-check/build/signoff RUN="clean-clone CI run of abc1234"
SIGNOFF_BUILD ?= build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet: name the run, for example RUN=\"clean-clone CI run of abc1234\""; exit 2; }
	python3 tools/datasheet.py $(SIGNOFF_BUILD) "$(RUN)"
	python3 tools/plot_datasheet.py $(SIGNOFF_BUILD) "$(RUN)"

# Controller through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow
