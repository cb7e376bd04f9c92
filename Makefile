# weydet: build, test and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/weydet.toml
COSIM := build/cosim/weydet_ctrl_cosim.vvp
RTL := rtl/weydet_ctrl.sv
COSIM_WRAPPER := benches/cosim/weydet_ctrl_cosim.sv

.PHONY: all build layout deps test signoff conversion model agreement control_model logic flow datasheet lock review clean

all: build

build: $(COSIM) build/synth/weydet_ctrl.json layout

# drawn detector pair, from the kit's cells and PCells
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/detpair.py

doc/detpair_layout.png: layout/detpair_png.py layout
	$(KLAYOUT_ENV) klayout -zz -r layout/detpair_png.py

$(COSIM): $(RTL) $(COSIM_WRAPPER)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s weydet_ctrl_cosim $(RTL) $(COSIM_WRAPPER)

# synthesis check of the control, the flow comes later
build/synth/weydet_ctrl.json: $(RTL)
	mkdir -p $(dir $@)
	yosys -q -p "read_slang $(RTL); synth -top weydet_ctrl; stat; write_json $@" > build/synth/yosys.log

# Python packages that the measurement scripts, the datasheet script and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

test: deps build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# one conversion at typical, high range, -4 dBm
conversion: deps build
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --at pin_dbm=-4 --at hi=1

# the behavioural model and its agreement with a transistor conversion, at typical
model: deps build
	$(SIGNOFF) sim $(CONFIG) model --corner tt

agreement: deps build
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt

# the control's model and its Icarus bench
control_model: deps
	$(SIGNOFF) sim $(CONFIG) control_model --corner tt

logic: deps build
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# the control through the stock OpenROAD flow, with DRC and STA at the slow and fast corners
flow: deps
	bash flow/run.sh build/flow && $(PYTHON) tools/flow_post.py build/flow

# datasheet curves and table from the last whole sign-off run
datasheet: deps
	$(PYTHON) tools/datasheet_plots.py build/signoff doc

# the locked limits are copied, never edited
lock:
	cp ../shared/lock/signoff/weydet.limits.toml signoff/weydet.limits.toml
	cp ../shared/lock/signoff/detpair.limits.toml signoff/detpair.limits.toml

clean:
	rm -rf build
