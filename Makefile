PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/txfilter.toml
BUILD := build
MAIN_BENCHES := ac noise im3 fullscale power
RECORDS := $(BUILD)/records
RECORD_JOBS ?= 2
RECORD_CORNERS := tt,slow,fast
EDGE_FREQUENCIES := 1e6,2e6,3e6,4e6,4.5e6,5e6
EDGE_LEVELS := 0.1,0.3,0.6,1.0

.PHONY: all rtl layout extract flow model records records-model records-chain tables spiceinit test typical signoff hand check clean

all: rtl layout extract model

rtl: $(BUILD)/wake_seq

$(BUILD)/wake_seq: rtl/wake_seq.sv benches/wake_seq_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ benches/wake_seq_cosim.sv rtl/wake_seq.sv

model: $(BUILD)/txfilter.osdi

$(BUILD)/txfilter.osdi: model/txfilter.va
	mkdir -p $(BUILD)
	openvaf -o $@ model/txfilter.va

layout:
	python3 layout/conditioner.py

# the simulated extraction: Magic's, with each device's fingers as copies (same nets and capacitance)
extract: $(BUILD)/extracted/conditioner_merged.spice

# signoff extract reads the configuration, which names the merged file, so it is given a copy
# without that key
$(BUILD)/extracted/conditioner_merged.spice: $(BUILD)/layout/conditioner.gds tools/merge_fingers.py
	mkdir -p $(BUILD)/extracted
	grep -v '^extracted = ' signoff/conditioner.toml > $(BUILD)/extracted/magic.toml
	signoff extract $(BUILD)/extracted/magic.toml conditioner
	python3 tools/merge_fingers.py $(BUILD)/extracted/conditioner.spice $@

flow:
	flow/run.sh

# records too long for CI: the model's first, then the chain's own on transistors
records: records-model records-chain

# the model's trim table and noise spectrum at every corner
# A corner whose model testbench fails leaves no parameters, and the record then stops.
records-model: rtl layout extract model spiceinit
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(BUILD)/records/$$corner; \
	done; \
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/spice python3 tools/model_records.py --runs $(BUILD)/records --out doc/records

# band-edge distortion against frequency and level, input impedance and output compliance
# signoff sim exits non-zero when a run fails or a row is missed, so its status is left to the
# record tools, which write a failed run as a row and stop on anything else.
records-chain: rtl layout extract model
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) fullscale_4m5 --corner $(RECORD_CORNERS) --at ftone=$(EDGE_FREQUENCIES) --at level=1 \
	  -j $(RECORD_JOBS) --out $(RECORDS)/edge_frequency 2>&1 | tee $(RECORDS)/edge_frequency.log
	signoff sim $(CONFIG) fullscale_4m5 --corner $(RECORD_CORNERS) --at ftone=4.5e6 --at level=$(EDGE_LEVELS) \
	  -j $(RECORD_JOBS) --out $(RECORDS)/edge_level 2>&1 | tee $(RECORDS)/edge_level.log
	signoff sim $(CONFIG) zin compliance budget --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out $(RECORDS)/ports 2>&1 \
	  | tee $(RECORDS)/ports.log
	python3 tools/edge_records.py --frequency-runs $(RECORDS)/edge_frequency --level-runs $(RECORDS)/edge_level \
	  --corners $(RECORD_CORNERS) --frequencies $(EDGE_FREQUENCIES) --levels $(EDGE_LEVELS) \
	  --out doc/records/edge_distortion.csv
	python3 tools/port_records.py --runs $(RECORDS)/ports --corners $(RECORD_CORNERS) --out doc/records

tables:
	python3 tools/gmid.py --out tools/gmid

spiceinit: $(BUILD)/spice/.spiceinit

$(BUILD)/spice/.spiceinit:
	mkdir -p $(BUILD)/spice
	sed 's#$$PDK_ROOT#$(PDK_ROOT)#g; s#$$PDK#ihp-sg13g2#g' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > $@
	echo "set num_threads=1" >> $@

test:
	python3 -m pytest -q tests

typical: rtl
	for bench in $(MAIN_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: rtl
	signoff run $(CONFIG)

# a bench by hand at tt, outside signoff: make hand BENCH=noise
hand: rtl spiceinit
	mkdir -p $(BUILD)/hand/$(BENCH)
	sed "s#\$$ROOT#$(CURDIR)#g; s#^\.include \([a-z_]*\.inc\)#.include $(CURDIR)/benches/\1#" benches/$(BENCH).sp > $(BUILD)/hand/$(BENCH)/$(BENCH).sp
	sed -i "s#^\.include \.\./cells#.include $(CURDIR)/cells#" $(BUILD)/hand/$(BENCH)/$(BENCH).sp
	cd $(BUILD)/hand/$(BENCH) && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/spice ngspice -b $(BENCH).sp | tee run.log

clean:
	rm -rf $(BUILD)

# the project's test command: measurement tests, then signoff on every configuration
check: rtl layout extract model
	python3 -m pytest -q tests
	# the configurations run side by side, each into its own log, so the short one fills the
	# cores that the long one's last testbenches leave idle
	rm -rf $(BUILD)/check && mkdir -p $(BUILD)/check
	status=0; names=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); names="$$names $$name"; \
	  (signoff run $$config > $(BUILD)/check/$$name.log 2>&1; echo $$? > $(BUILD)/check/$$name.status) & \
	done; \
	wait; \
	for name in $$names; do \
	  echo "== signoff run signoff/$$name.toml"; cat $(BUILD)/check/$$name.log; \
	  [ "$$(cat $(BUILD)/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
