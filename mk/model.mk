# Real-number model: its frames, the frame runs and the parameters at tt

MODEL_BUILD := build/model
MODEL_SOURCES := model/channel_pkg.sv rtl/phase_seq.sv model/channel_model.sv model/channel_array.sv
MODEL_PARAMS := model/params_tt.txt
FRAMES := uniform ramp scene
FRAME_CASES := $(foreach frame,$(FRAMES),tests/cases/frame_$(frame).txt)

.PHONY: model model-frames model-params frames

model: $(MODEL_BUILD)/frame_tb.vvp

$(MODEL_BUILD)/frame_tb.vvp: $(MODEL_SOURCES) model/frame_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s frame_tb -o $@ $^

# The committed frames, rewritten only on request
frames: tools/make_frames.py $(PYTHON_READY)
	$(PYTHON) tools/make_frames.py --out tests/cases

# FPN from the uniform frame, linearity from the ramp, the image from the scene
model-frames: $(MODEL_BUILD)/frame_tb.vvp $(MODEL_PARAMS) $(FRAME_CASES)
	@for frame in $(FRAMES); do \
		echo "== model, frame_$$frame"; \
		$(VVP) -n $< +params=$(MODEL_PARAMS) +frame=tests/cases/frame_$$frame.txt \
			+csv=$(MODEL_BUILD)/frame_$$frame.csv > $(MODEL_BUILD)/frame_$$frame.log || exit 1; \
		grep -v '^image' $(MODEL_BUILD)/frame_$$frame.log; \
	done

# The parameters at tt come from the model's command bench on the extracted core
model-params: all
	$(SIGNOFF) sim $(MAIN_CONFIG) model --corner tt
	cp build/signoff/channel.sim.model/spec/model/tt/params.txt $(MODEL_PARAMS)
