# Datasheet curves from the channel's runs and the model's uniform frame, and the kTC estimate

DATASHEET_RUNS := build/datasheet
DATASHEET_CORES := 2
DATASHEET_SAMPLES := 40
LINEARITY_CORNERS := tt,ss_hot,ss_cold,ff_cold
OFFSET_CORNER := ff_cold
SETTLE_CORNER := ss_hot
KTC_CORNERS := tt,ss_hot
BLOCK_CONFIG := benches/blocks/blocks.toml

# signoff sim exits with 1 when a row is missed (settling is still open) and with 2 when it
# cannot run, so only 0 and 1 go on. A bench that failed leaves no figure or waveform, and
# the plot script then stops.
SIM_RAN = status=0; $(1) || status=$$?; [ $$status -le 1 ] || { echo "$(firstword $(1)) exited with $$status" >&2; exit 1; }

.PHONY: datasheet-plots

# On this machine (8 cores, 2 of them used) this took 22 minutes. Nearly all of it is the
# mismatch run, because mc also runs decide_yield's two 1.62 V conditions, 120 runs in all.
datasheet-plots: layout phases model-frames $(PYTHON_READY)
	@mkdir -p $(DATASHEET_RUNS)
	$(call SIM_RAN,$(SIGNOFF) sim $(MAIN_CONFIG) linearity --corner $(LINEARITY_CORNERS) \
		-j $(DATASHEET_CORES) --out $(DATASHEET_RUNS)/linearity)
	$(call SIM_RAN,$(SIGNOFF) sim $(MAIN_CONFIG) settle --corner $(SETTLE_CORNER) \
		-j $(DATASHEET_CORES) --out $(DATASHEET_RUNS)/settle)
	$(call SIM_RAN,$(SIGNOFF) sim $(MAIN_CONFIG) mc --corner $(OFFSET_CORNER) --samples $(DATASHEET_SAMPLES) \
		-j $(DATASHEET_CORES) --out $(DATASHEET_RUNS)/mc)
	$(call SIM_RAN,$(SIGNOFF) sim $(BLOCK_CONFIG) ktc --corner $(KTC_CORNERS) \
		-j $(DATASHEET_CORES) --out $(DATASHEET_RUNS)/ktc)
	$(PYTHON) tools/datasheet_plots.py --out $(PLOT_IMAGES) \
		--linearity $(DATASHEET_RUNS)/linearity \
		--settle $(DATASHEET_RUNS)/settle --settle-corner $(SETTLE_CORNER) \
		--mc $(DATASHEET_RUNS)/mc --mc-corner $(OFFSET_CORNER) --samples $(DATASHEET_SAMPLES) \
		--frame $(MODEL_BUILD)/frame_uniform.csv
