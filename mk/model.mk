# THURA read model against one transistor read

MODEL_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
MODEL_OUT := build/model

.PHONY: read-model
# every corner, about a CPU-minute each, with the decks and logs under build/model/spec/model
read-model: all
	$(SIGNOFF) sim signoff/thura.toml model -j 2 --corner $(MODEL_CORNERS) --out $(MODEL_OUT)
