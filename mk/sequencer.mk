# sp4t_sequencer: gate netlist on the kit's cells, and its Icarus benches

YOSYS ?= yosys
TCLSH ?= tclsh
IVERILOG ?= iverilog
VVP ?= vvp

SEQUENCER_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY = $(SEQUENCER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS = $(SEQUENCER_STDCELL)/spice/sg13g2_stdcell.spice
SEQUENCER_GATES = build/seq/sp4t_sequencer_gates.v

# The count assertion stops the build if Yosys merges or drops a synchroniser stage: 6 sel and
# 3 en flops, 8 outputs.
SEQUENCER_YOSYS = \
	read_liberty -lib $(SEQUENCER_LIBERTY); \
	read_slang rtl/sp4t_sequencer.sv; \
	synth -top sp4t_sequencer -flatten; \
	dfflibmap -liberty $(SEQUENCER_LIBERTY); \
	abc -liberty $(SEQUENCER_LIBERTY); \
	hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean -purge; \
	check -assert; \
	select -assert-count 17 t:sg13g2_dfrbpq_1 t:sg13g2_dfrbp_1 %u; \
	select -assert-none t:$$*; \
	stat -liberty $(SEQUENCER_LIBERTY); \
	write_verilog -noattr $(SEQUENCER_GATES).tmp

.PHONY: sequencer sequencer-sim

sequencer: build/spice/sp4t_sequencer.spice

$(SEQUENCER_GATES): rtl/sp4t_sequencer.sv
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/seq/yosys.log -p '$(SEQUENCER_YOSYS)'
	mv $@.tmp $@

build/spice/sp4t_sequencer.spice: $(SEQUENCER_GATES) scripts/verilog_to_spice.tcl
	mkdir -p $(@D)
	$(TCLSH) scripts/verilog_to_spice.tcl -cells $(SEQUENCER_CELLS) \
		-bus-base ser_b=1 -bus-base shu_b=1 -o $@ $(SEQUENCER_GATES)

# Sign-off runs the same script as its logic bench. The switch model needs the model's
# parameters at typical.
sequencer-sim: $(wildcard rtl/*.sv) scripts/logic.tcl
	$(TCLSH) scripts/logic.tcl -out build/seq -parameters model/parameters_tt.txt
