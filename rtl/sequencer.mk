# Sequencer synthesis and its SPICE subcircuit

SEQUENCER_DIR := build/sequencer
SEQUENCER_KIT_SPICE = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_PORTS := vccd vss clk en bias_en rst boost cmp_clk valid

.PHONY: sequencer
sequencer: $(SEQUENCER_DIR)/sequencer.spice

# synthesise with Yosys
# abc hangs when TERM is unset or dumb, or when TMPDIR is a long path, so both are set here.
$(SEQUENCER_DIR)/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p $(SEQUENCER_DIR)
	@echo "synthesise sequencer"
	@rm -f $@
	@TMPDIR=/tmp TERM=xterm SEQUENCER_BUILD=$(CURDIR)/$(SEQUENCER_DIR) \
	  yosys -q -l $(SEQUENCER_DIR)/yosys.log -c rtl/synth.tcl \
	  || { echo "sequencer synthesis failed, see $(SEQUENCER_DIR)/yosys.log"; exit 1; }
	@grep -E '^ +[0-9]+ +[0-9.]+ +cells$$' $(SEQUENCER_DIR)/yosys.log | tail -1

# write the subcircuit of kit cells
$(SEQUENCER_DIR)/sequencer.spice: $(SEQUENCER_DIR)/sequencer.json tools/netlist_cells.py
	@echo "netlist sequencer"
	@python3 tools/netlist_cells.py $< --top sequencer --ports "$(SEQUENCER_PORTS)" \
	  --supply vccd --ground vss --kit $(SEQUENCER_KIT_SPICE) -o $@

# sequencer benches outside sign-off, each in its own folder under build/seq
.PHONY: seq-bench seq-reset seq-flow
seq-bench:
	python3 tools/seq_sim.py bench --work build/seq/bench

seq-reset: $(SEQUENCER_DIR)/sequencer.spice
	python3 tools/seq_sim.py reset --work build/seq/reset

seq-flow:
	@mkdir -p build/seq/flow
	SIGNOFF_DIR=$(CURDIR)/build/seq/flow bash flow/seq_flow.sh
