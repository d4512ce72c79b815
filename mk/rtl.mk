# Sequencer builds for d_cosim and its self-check

IVERILOG ?= iverilog
VVP ?= vvp

RTL_BUILD := build/rtl
RTL_ROWS := 1 2 8 40
RTL_CHECK_ROWS := 1 2 3
RTL_VVP := $(foreach rows,$(RTL_ROWS),$(RTL_BUILD)/phase_seq_rows$(rows).vvp)
RTL_CHECK_VVP := $(foreach rows,$(RTL_CHECK_ROWS),$(RTL_BUILD)/phase_seq_check_rows$(rows).vvp)

.PHONY: rtl rtl-check

rtl: $(RTL_VVP)

# d_cosim takes the first root module as the one it drives, so the sequencer is
# built alone with -s and no testbench beside it.
$(RTL_BUILD)/phase_seq_rows%.vvp: rtl/phase_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s phase_seq -P phase_seq.ROWS=$* -o $@ $<

$(RTL_BUILD)/phase_seq_check_rows%.vvp: rtl/phase_seq.sv rtl/tb/phase_seq_check.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s phase_seq_check -P phase_seq_check.ROWS=$* -o $@ $^

# The testbench ends in $fatal on any failure, so vvp exits non-zero.
rtl-check: $(RTL_CHECK_VVP)
	@for image in $^; do \
		echo "$$image"; \
		$(VVP) -n $$image || exit 1; \
	done
