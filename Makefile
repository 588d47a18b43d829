PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/txfilter.toml
BUILD := build
MAIN_BENCHES := ac noise im3 fullscale power

.PHONY: all rtl model layout extract flow tables spiceinit test typical signoff hand check clean

all: rtl model layout extract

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

$(BUILD)/extracted/conditioner_merged.spice: $(BUILD)/layout/conditioner.gds tools/merge_fingers.py
	signoff extract signoff/conditioner.toml conditioner
	python3 tools/merge_fingers.py $(BUILD)/extracted/conditioner.spice $@

flow:
	flow/run.sh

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
check: rtl model layout extract
	python3 -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
