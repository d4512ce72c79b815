# The one-row sequencer's edges as PWL sources, for benches that run two passes

PHASES_BUILD := build/phases
PHASES_CYCLES := 12

.PHONY: phases

phases: $(PHASES_BUILD)/rows1.inc

$(PHASES_BUILD)/rows1.inc: rtl/phase_seq.sv rtl/tb/phase_dump.sv tools/phases.py $(PYTHON_READY)
	$(PYTHON) tools/phases.py --cycles $(PHASES_CYCLES) --iverilog $(IVERILOG) --vvp $(VVP) --out $@
