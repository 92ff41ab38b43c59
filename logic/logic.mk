DECODER_KIT ?= $(PDK_ROOT)/ihp-sg13g2
DECODER_LIB ?= $(DECODER_KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_CELLS ?= $(DECODER_KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# constants go to tie cells and port-to-port wires get a buffer, so every
# subcircuit pin has a driver of its own
DECODER_YOSYS = \
	read_liberty -lib $(DECODER_LIB); \
	read_slang logic/wt_decoder.sv --top wt_decoder; \
	synth -flatten -top wt_decoder; \
	abc -liberty $(DECODER_LIB); \
	opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	insbuf -buf sg13g2_buf_1 A X; \
	check -assert; \
	tee -q -o build/wt_decoder.stat stat -liberty $(DECODER_LIB); \
	write_json -noscopeinfo build/wt_decoder.json.tmp

.PHONY: decoder
decoder: build/wt_decoder.sp

build/wt_decoder.json: logic/wt_decoder.sv logic/logic.mk
	@test -f "$(DECODER_LIB)" || { echo "logic.mk: Liberty file $(DECODER_LIB) not found, check PDK_ROOT" >&2; exit 1; }
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/wt_decoder.yosys.log -p "$(DECODER_YOSYS)"
	mv build/wt_decoder.json.tmp $@

build/wt_decoder.sp: build/wt_decoder.json logic/spice_netlist.py
	@test -f "$(DECODER_CELLS)" || { echo "logic.mk: cell netlist $(DECODER_CELLS) not found, check PDK_ROOT" >&2; exit 1; }
	python3 logic/spice_netlist.py --cells $(DECODER_CELLS) --top wt_decoder -o $@ $<
