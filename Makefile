PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/txfilter.toml
BUILD := build
MAIN_BENCHES := ac noise im3 fullscale power

.PHONY: all rtl layout model records tables spiceinit test typical signoff hand check clean

all: rtl layout model

rtl: $(BUILD)/wake_seq

$(BUILD)/wake_seq: rtl/wake_seq.sv benches/wake_seq_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ benches/wake_seq_cosim.sv rtl/wake_seq.sv

layout:
	python3 layout/conditioner.py

model: $(BUILD)/txfilter.osdi

$(BUILD)/txfilter.osdi: model/txfilter.va
	mkdir -p $(BUILD)
	openvaf -o $@ model/txfilter.va

# records too long for CI, on the model: the trim table and the noise spectrum at every corner
# A corner whose model testbench fails leaves no parameters, and the record then stops.
records: rtl layout model spiceinit
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(BUILD)/records/$$corner; \
	done; \
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/spice python3 tools/model_records.py --runs $(BUILD)/records --out doc/records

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
check: rtl layout model
	python3 -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
