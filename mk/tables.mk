# Sizing tables and the readout device's mobility fit

TABLES := build/tables
TABLE_IMAGES := $(TABLES)/img
PLOT_BUILD := build/plots
PLOT_IMAGES := doc/img

# Pixel readout pfet, written as the fit tool prints them (%g) so that its file names match
READOUT_W := 0.84
READOUT_L := 0.6
READOUT_CORNERS := tt ss_cold ff_cold
READOUT_SIZE := w$(READOUT_W)_l$(READOUT_L)

GMID_SUMMARY := $(TABLES)/gmid_summary.csv
U0U1_TABLES := $(foreach corner,$(READOUT_CORNERS),$(TABLES)/u0u1_$(corner)_$(READOUT_SIZE).csv)
TABLE_TOOLS := tools/spice_run.py $(PYTHON_READY)

.PHONY: tables plots

# gmid.py keeps two ngspice processes busy by itself, so the table runs go one at a time.
.NOTPARALLEL: tables plots

tables: $(GMID_SUMMARY) $(U0U1_TABLES)

# gmid_summary.csv is written last, after every corner's table
$(GMID_SUMMARY): tools/gmid.py $(TABLE_TOOLS)
	$(PYTHON) tools/gmid.py --out $(TABLES) --images $(TABLE_IMAGES)

$(TABLES)/u0u1_%_$(READOUT_SIZE).csv: tools/u0u1_fit.py $(TABLE_TOOLS)
	$(PYTHON) tools/u0u1_fit.py --corner $* --w $(READOUT_W) --l $(READOUT_L) \
		--out $(TABLES) --plot $(TABLE_IMAGES)/u0u1_$*_$(READOUT_SIZE).png

# Committed datasheet plots, rewritten only on request
plots: $(TABLE_TOOLS) tools/gmid.py tools/u0u1_fit.py
	$(PYTHON) tools/gmid.py --corner tt --out $(PLOT_BUILD) --images $(PLOT_IMAGES)
	$(PYTHON) tools/u0u1_fit.py --corner tt --w $(READOUT_W) --l $(READOUT_L) \
		--out $(PLOT_BUILD) --plot $(PLOT_IMAGES)/u0u1_fit.png
