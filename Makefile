# wadcurrentcds build, test and run targets

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

# Python
# Tools and tests run from a pinned venv, so nothing depends on pyenv or HOME.
BOOT_PYTHON := /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_READY := $(VENV)/requirements.txt
PYTHON_READY := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV_READY))

# Bench post-scripts call python3 from PATH, so the venv comes first for them too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Signoff
SIGNOFF := signoff
SIGNOFF_FLAGS :=
MAIN_CONFIG := signoff/channel.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))
SIGNOFF_CONFIGS := $(MAIN_CONFIG) $(OTHER_CONFIGS)
PENDING := signoff/pending
BLOCK_DECKS := $(sort $(wildcard benches/blocks/*.sp benches/blocks/*.spice))

.PHONY: all venv test pytest signoff run logic flow blocks clean

all: rtl tables phases layout model

include mk/rtl.mk
include mk/phases.mk
include mk/tables.mk
include mk/crossings.mk
include mk/layout.mk
include mk/model.mk
include mk/datasheet.mk

venv: $(VENV_READY)

# The copy of requirements.txt marks a finished install and triggers a rebuild when the pins move.
$(VENV_READY): requirements.txt
	rm -rf $(VENV)
	$(BOOT_PYTHON) -m venv $(VENV)
	PIP_NO_INPUT=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install \
		--no-cache-dir --only-binary=:all: -r requirements.txt
	cp requirements.txt $@

test: all
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff

pytest: $(PYTHON_READY)
	$(PYTHON) -m pytest -ra -o cache_dir=build/pytest_cache tests

# Every configuration runs even after one fails, and the pending list is printed either way.
signoff:
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config $(SIGNOFF_FLAGS) || { echo "== $$config exited with $$?"; status=1; }; \
	done; \
	echo "== Pending rows ($(PENDING))"; \
	if [ -f $(PENDING) ]; then cat $(PENDING); else echo "(no $(PENDING))"; fi; \
	exit $$status

# The model's binary image of a scene with a presence blob and the uniform frame's FPN, then the transistor
# column's reads at tt with each row's swing, the decision it should get and q
run: all
	@mkdir -p build/run
	$(VVP) -n $(MODEL_BUILD)/frame_tb.vvp +params=$(MODEL_PARAMS) \
		+frame=tests/cases/frame_scene.txt | tee build/run/model_scene.log
	@$(VVP) -n $(MODEL_BUILD)/frame_tb.vvp +params=$(MODEL_PARAMS) \
		+frame=tests/cases/frame_uniform.txt > build/run/model_uniform.log
	@grep -H '^fpn_pct' build/run/model_uniform.log
	$(SIGNOFF) sim $(MAIN_CONFIG) function --corner tt | tee build/run/function_tt.log
	@grep -h '^row [0-9]' build/signoff/channel.sim.function/spec/function/tt/run.log \
		| tee -a build/run/function_tt.log

# The logic bench and reset test in Icarus, and the sequencer through OpenROAD (about 1.5 min)
logic: $(PYTHON_READY)
	$(PYTHON) tools/logic_bench.py

flow:
	bash flow/run.sh

# Block characterisation has no runner yet, so this lists the decks and fails.
blocks:
	@if [ -z "$(BLOCK_DECKS)" ]; then \
		echo "blocks: no deck under benches/blocks/, nothing to run" >&2; \
		exit 1; \
	fi
	@for deck in $(BLOCK_DECKS); do echo "blocks: would run $$deck"; done
	@echo "blocks: no block runner yet, so none of these decks was run" >&2
	@exit 1

clean:
	rm -rf build spec
