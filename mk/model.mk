# THURA read model against one transistor read

MODEL_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
MODEL_OUT := build/model

.PHONY: read-model
# every corner, about a CPU-minute and a half each, with the decks and logs under build/model/spec/model
read-model: all
	$(SIGNOFF) sim signoff/thura.toml model -j 2 --corner $(MODEL_CORNERS) --out $(MODEL_OUT)

SLOW_DECODER_DIR := build/model_slow_decoder
SLOW_DECODER_COPY := $(SLOW_DECODER_DIR)/project

.PHONY: model-slow-decoder
# the model on the design and on a copy with runs/slow_decoder.patch, both at tt, side by side
# The copy takes the drawn column and the control's delays from this build, which the patch
# leaves alone. About a CPU-minute and a half for each run.
model-slow-decoder: all
	rm -rf $(SLOW_DECODER_DIR)
	mkdir -p $(SLOW_DECODER_COPY)/build/control
	git ls-files -z | xargs -0 cp --parents -t $(SLOW_DECODER_COPY)
	cp build/thura_column.gds $(SLOW_DECODER_COPY)/build/
	cp build/control/sta_*.txt $(SLOW_DECODER_COPY)/build/control/
	patch -d $(SLOW_DECODER_COPY) -p1 --no-backup-if-mismatch < runs/slow_decoder.patch
	$(SIGNOFF) sim signoff/thura.toml model --corner tt --out $(SLOW_DECODER_DIR)/design & first=$$!; \
	(cd $(SLOW_DECODER_COPY) && $(SIGNOFF) sim signoff/thura.toml model --corner tt --out build/model) & second=$$!; \
	status=0; for job in $$first $$second; do wait $$job || status=1; done; exit $$status
	$(PYTHON) model/slow_decoder_record.py --corner tt --patch runs/slow_decoder.patch \
	  --design $(SLOW_DECODER_DIR)/design/spec/model/tt/command.log \
	  --slowed $(SLOW_DECODER_COPY)/build/model/spec/model/tt/command.log --out runs/model_slow_decoder.toml
