# THURA bit-fail probability and datasheet plots, outside CI

BITFAIL_SAMPLES ?= build/signoff
BITFAIL_RUN ?= $(BITFAIL_SAMPLES)
BITFAIL_OUT := build/bitfail
BITFAIL_CORNERS := ss_cold,sf_cold,fs_hot
BITFAIL_VDD := 0.9,0.96,1.02,1.04,1.06,1.08,1.2,1.32
BITFAIL_JOBS := 2

.PHONY: bitfail bitfail-nominal butterfly read-worst

# accept status 1 from the column runs
# signoff sim exits 1 for a broken run and for a missed row alike, and the column's read rows
# miss at 0.9 V, below the specified supplies. Status 2 or more still stops the build, and the
# model fails on any run whose log lacks a figure.
BITFAIL_STATUS = status=$$?; echo "bitfail: signoff sim exited $$status"; test $$status -le 1

# fit the samples of a sign-off run and sweep the supply
# BITFAIL_SAMPLES names the output folder of that run (thura/ and column/ under it).
bitfail: bitfail-nominal
	$(PYTHON) model/bit_fail.py --samples $(BITFAIL_SAMPLES) --nominal $(BITFAIL_OUT) --name "$(BITFAIL_RUN)" --supplies $(BITFAIL_VDD) --out runs/bitfail.toml
	$(PYTHON) scripts/plot_bitfail.py runs/bitfail.toml doc/bitfail.png

# nominal cell, column and decoder at each supply, and the column's spread at 0.9 V
bitfail-nominal: all
	@echo "bitfail: nominal cell runs at $(BITFAIL_CORNERS), $(BITFAIL_VDD) V"
	$(SIGNOFF) sim signoff/thura.toml cell --corner $(BITFAIL_CORNERS) --samples 0 --at vdd=$(BITFAIL_VDD) -j $(BITFAIL_JOBS) --out $(BITFAIL_OUT)/cell
	@echo "bitfail: nominal column runs, about a minute"
	$(SIGNOFF) sim signoff/column.toml column_tb --corner $(BITFAIL_CORNERS) --samples 0 --at vdd=$(BITFAIL_VDD) -j $(BITFAIL_JOBS) --out $(BITFAIL_OUT)/column; $(BITFAIL_STATUS)
	@echo "bitfail: 20 column samples at 0.9 V for the read-time spread, about two minutes"
	$(SIGNOFF) sim signoff/column.toml column_tb --corner $(BITFAIL_CORNERS) --samples 20 --at vdd=0.9 -j $(BITFAIL_JOBS) --out $(BITFAIL_OUT)/column_low; $(BITFAIL_STATUS)
	@echo "bitfail: nominal decoder runs, about two minutes"
	$(SIGNOFF) sim signoff/core.toml decoder_tb --corner $(BITFAIL_CORNERS) --samples 0 --at vdd=$(BITFAIL_VDD) -j $(BITFAIL_JOBS) --out $(BITFAIL_OUT)/decoder

# hold butterfly of the nominal cell at 1.08 V
butterfly: all
	$(SIGNOFF) sim signoff/thura.toml cell --corner fs_hot,sf_cold --samples 0 --at vdd=1.08 -j $(BITFAIL_JOBS) --out $(BITFAIL_OUT)/butterfly
	$(PYTHON) scripts/plot_butterfly.py $(BITFAIL_OUT)/butterfly doc/butterfly.png --corners fs_hot sf_cold

# one read of a 1 at ss_cold, 1.08 V, from a copy of the column bench that writes its waves
# The copy and its configuration stay outside the output folder, which signoff empties.
read-worst: all
	$(PYTHON) scripts/plot_read_worst.py deck benches/column_tb.sp $(BITFAIL_OUT)/read_worst_deck
	$(SIGNOFF) sim $(BITFAIL_OUT)/read_worst_deck/read_worst.toml read_worst --corner ss_cold --samples 0 --at vdd=1.08 --out $(BITFAIL_OUT)/read_worst
	$(PYTHON) scripts/plot_read_worst.py plot $(BITFAIL_OUT)/read_worst/spec/read_worst/ss_cold_vdd_1.08/read_worst.txt doc/read_worst.png
