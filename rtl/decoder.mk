# ----------------------------------------------------------------------------
# decoder.mk   targets decoder and decoder-test for gvs_decoder
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
PYTHON   ?= python3

DECODER_CELLS   := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
DECODER_LIB     := $(DECODER_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_SPICE   := $(DECODER_CELLS)/spice/sg13g2_stdcell.spice
DECODER_SOURCES := rtl/gvs_decoder.sv rtl/synth.ys

.PHONY: decoder decoder-test
decoder: build/spice/gvs_decoder.spice

decoder-test:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests/test_decoder_rtl.py

# Kit liberty under a fixed name
build/rtl/stdcell.lib: $(DECODER_LIB)
	@mkdir -p $(@D)
	ln -sf $< $@

# Synthesis
build/rtl/gvs_decoder.json build/rtl/gvs_decoder_syn.v &: $(DECODER_SOURCES) build/rtl/stdcell.lib
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm yosys -q -l build/rtl/gvs_decoder_synth.log -s rtl/synth.ys

# Kit-cell subcircuit
build/spice/gvs_decoder.spice: build/rtl/gvs_decoder.json rtl/spice_netlist.py $(DECODER_SPICE)
	$(PYTHON) rtl/spice_netlist.py $< --cells $(DECODER_SPICE) --output $@

# Held copy for operating-point benches, flops as buffers from D to Q
decoder: build/spice/gvs_decoder_held.spice

build/spice/gvs_decoder_held.spice: build/rtl/gvs_decoder.json rtl/spice_netlist.py $(DECODER_SPICE)
	$(PYTHON) rtl/spice_netlist.py $< --cells $(DECODER_SPICE) --hold-flops --output $@
