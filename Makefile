# Every layout, netlist and view is built from source into build/.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH
PYTHON ?= python3
KLAYOUT := klayout -zz

ROWS := ota_load_row ota_tail_row ota_cascode_row bias_reference_row
PRIMITIVES := guard_ring guard_ring_ntap cap_array diff_pair diff_pair_pmos cascode_mirror $(ROWS)
LIBRARY := $(wildcard sg13g2_primitives/*.py)

# signed-off instances drawn by another cell's generator, with their parameters
GENERATOR_guard_ring_ntap := guard_ring
PARAMS_guard_ring_ntap := {"kind": "ntap"}
GENERATOR_diff_pair_pmos := diff_pair
PARAMS_diff_pair_pmos := {"kind": "pmos"}

# cells at the filter's sizes, whose parameters gmc_filter/primitive_params.py takes from the sizing
SIZED := cap_array $(ROWS)
$(foreach row,$(ROWS),$(eval GENERATOR_$(row) := row))

generator = $(or $(GENERATOR_$(1)),$(1))
params = $(if $(PARAMS_$(1)),'$(PARAMS_$(1))')

GDS := $(PRIMITIVES:%=build/gds/%.gds)
SPICE := $(PRIMITIVES:%=build/spice/%.spice) build/spice/ota.spice build/spice/ota_bias.spice build/spice/out_buffer.spice \
  build/spice/gmc_filter.spice
TABLES := build/gmid/nmos.csv build/gmid/pmos.csv

.PHONY: all layouts netlists tables corners kit test unit check-layout sizing signoff pictures clean
.DELETE_ON_ERROR:

all: layouts netlists tables corners benches

layouts: $(GDS)
netlists: $(SPICE)
tables: $(TABLES)

build/gds/%.gds: $(LIBRARY) | kit
	@mkdir -p $(@D)
	$(KLAYOUT) -r sg13g2_primitives/build.py -rd cell=$(call generator,$*) -rd out=$@ \
	  $(if $(PARAMS_$*),-rd params=$(call params,$*))

build/params/%.json: gmc_filter/primitive_params.py gmc_filter/ota.py gmc_filter/bias.py
	@mkdir -p $(@D)
	$(PYTHON) -m gmc_filter.primitive_params $* > $@

$(SIZED:%=build/gds/%.gds): build/gds/%.gds: build/params/%.json $(LIBRARY) | kit
	@mkdir -p $(@D)
	$(KLAYOUT) -r sg13g2_primitives/build.py -rd cell=$(call generator,$*) -rd out=$@ -rd params="$$(cat $<)"

$(SIZED:%=build/spice/%.spice): build/spice/%.spice: build/params/%.json $(LIBRARY)
	@mkdir -p $(@D)
	$(PYTHON) -m sg13g2_primitives.schematic $(call generator,$*) "$$(cat $<)" > $@

# the chosen OTA's bias and Gm target at each corner, which the OTA benches read
CORNER_TABLE := build/sizing/ota_corners.csv
corners: $(CORNER_TABLE)
$(CORNER_TABLE): gmc_filter/ota.py gmc_filter/synthesis.py gmc_filter/templates/ota.spice.j2 \
  gmc_filter/templates/ota_sizing.cir.j2 gmc_filter/templates/ota_tune.ctl.j2 gmc_filter/templates/gm_tune.j2 \
  sim/ngspice.py sim/corners.py signoff/gmc_filter.limits.toml | kit
	$(PYTHON) -m gmc_filter.ota table --workers $(or $(WORKERS),2) --out $@

# the OTA's netlist is rendered from its template at the chosen sizes
build/spice/ota.spice: gmc_filter/ota.py gmc_filter/templates/ota.spice.j2 gmc_filter/templates/devices.j2
	@mkdir -p $(@D)
	$(PYTHON) -m gmc_filter.ota render --out $@

build/spice/ota_bias.spice: gmc_filter/bias.py gmc_filter/ota.py gmc_filter/templates/ota_bias.spice.j2 gmc_filter/templates/devices.j2
	@mkdir -p $(@D)
	$(PYTHON) -m gmc_filter.bias render --out $@

# the output buffer's netlist, rendered from its template at the chosen sizes
build/spice/out_buffer.spice: gmc_filter/buffer.py gmc_filter/templates/out_buffer.spice.j2 gmc_filter/templates/devices.j2 \
  gmc_filter/ota.py gmc_filter/bias.py
	@mkdir -p $(@D)
	$(PYTHON) -m gmc_filter.buffer render --out $@

build/spice/%.spice: $(LIBRARY)
	@mkdir -p $(@D)
	$(PYTHON) -m sg13g2_primitives.schematic $(call generator,$*) $(call params,$*) > $@

# Testbench decks, netlisted from their schematics by xschem without a display
BENCHES := build/benches/ota_gm_vd_tb.spice build/benches/ota_integrator_tb.spice build/benches/ota_ac_tb.spice build/benches/buffer_tb.spice build/benches/bias_tb.spice \
  build/benches/gmc_filter_response_tb.spice build/benches/gmc_filter_tuning_sweep_tb.spice build/benches/gmc_filter_thd_tb.spice \
  build/benches/gmc_filter_noise_tb.spice build/benches/gmc_filter_startup_tb.spice \
  build/benches/gmc_filter_switched_load_tb.spice

.PHONY: benches
benches: $(BENCHES)

# xschem keeps a folder under HOME and fails when HOME is unset or missing, so it is given its own in build/.
# A missing symbol leaves only a comment in the netlist and exit status 0, so the rule looks for that comment.
XSCHEM = HOME=$(abspath build/xschem) xschem -n -s -q -x --rcfile xschem/xschemrc

build/benches/%.spice: xschem/%.sch xschem/ota.sym xschem/xschemrc
	@mkdir -p $(@D) build/xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@! grep 'IS MISSING' $@

build/benches/buffer_tb.spice: xschem/out_buffer.sym
build/benches/bias_tb.spice: xschem/ota_bias.sym
build/benches/gmc_filter_response_tb.spice build/benches/gmc_filter_tuning_sweep_tb.spice build/benches/gmc_filter_thd_tb.spice \
  build/benches/gmc_filter_noise_tb.spice build/benches/gmc_filter_startup_tb.spice \
  build/benches/gmc_filter_switched_load_tb.spice: xschem/gmc_filter.sym

# The filter's schematic is netlisted as its own .subckt, then joined with the cells it instantiates
# and the capacitor array at the sizing's unit cell.
build/schematic/gmc_filter.spice: xschem/gmc_filter.sch xschem/ota.sym xschem/ota_bias.sym xschem/out_buffer.sym \
  xschem/cap_array.sym xschem/xschemrc
	@mkdir -p $(@D) build/xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@! grep 'IS MISSING' $@

FILTER_CELLS := build/spice/ota.spice build/spice/ota_bias.spice build/spice/out_buffer.spice
build/spice/gmc_filter.spice: build/schematic/gmc_filter.spice $(FILTER_CELLS) gmc_filter/netlist.py gmc_filter/ota.py $(LIBRARY)
	$(PYTHON) -m gmc_filter.netlist build/schematic/gmc_filter.spice $(FILTER_CELLS) --out $@

# gm/ID tables of both devices at the six corners, written together by one run
$(TABLES) &: gmc_filter/gmid.py gmc_filter/templates/gmid_sweep.sp.j2 signoff/gmc_filter.limits.toml | kit
	$(PYTHON) -m gmc_filter.gmid --out build/gmid

# The kit's .spiceinit builds its paths from $PDK_ROOT/$PDK, so a wrong PDK stops here.
kit:
	@test -f $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/psp103.osdi || \
	  { echo "missing $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/psp103.osdi (PDK=$(PDK))" >&2; exit 1; }

test: unit check-layout signoff

unit: all build/extracted/cap_array.spice
	$(PYTHON) checks/cap_centroids.py build/gds/cap_array.gds
	$(PYTHON) -m pytest -q -n 2 --dist loadgroup tests

# The sizing study of the OTA at the six corners, the rules on the chosen design, the buffer study, and the
# bias cell and supply budget with one OTA tuned by vtune. It is not part of `make test`: the node loss rule
# at ff_hot and the stack margins with the real bias cell are open in signoff/pending.
sizing: $(CORNER_TABLE) | kit
	@mkdir -p build
	$(PYTHON) -m gmc_filter.ota study --workers $(or $(WORKERS),4) > build/sizing_study.txt
	$(PYTHON) -m gmc_filter.buffer study --workers $(or $(WORKERS),4) > build/buffer_study.txt
	status=0; \
	$(PYTHON) -m gmc_filter.ota check --workers $(or $(WORKERS),4) || status=1; \
	$(PYTHON) -m gmc_filter.budgets supply --workers $(or $(WORKERS),4) || status=1; \
	exit $$status

# pictures of drawn rows for the design notes, committed with doc/picture.py
PICTURES := doc/ota_load_row.png doc/ota_cascode_row.png
pictures: $(PICTURES)
doc/%.png: build/gds/%.gds doc/picture.py
	$(KLAYOUT) -r doc/picture.py -rd gds=$< -rd out=$@

# guard rings, row dummies and dummy rings, read from the drawn shapes
check-layout: $(GDS)
	$(PYTHON) checks/layout_rules.py $(GDS)

# The unit-capacitance test simulates the netlist that signoff extracts.
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract signoff/primitives.toml $*

signoff: all | kit
	signoff run signoff/primitives.toml
	signoff run signoff/gmc_filter.toml

clean:
	rm -rf build
