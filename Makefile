CONFIG := signoff/nowtap.toml
VVP := build/rtl/nowtap_ctrl.vvp
RTL := rtl/nowtap_ctrl.sv benches/cosim/nowtap_ctrl_cosim.sv

.PHONY: all rtl typ corners test unit signoff mc read wave

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# Whole channel at typical, +100 mV raw conversion
typ: rtl
	signoff sim $(CONFIG) channel --corner tt

corners: rtl
	signoff sim $(CONFIG) channel ota startup delay

unit:
	python3 -m pytest -q tests

signoff: rtl
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: rtl unit signoff

mc read wave:
	@echo "make $@: the Python model and the mismatch benches are not built yet (signoff/pending)"; exit 1
