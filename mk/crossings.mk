# THURA crossing runs, outside CI

CROSSINGS := ss_hot,ff_low_hot,ss_high_cold,ff_hot_wcs_wires,ss_cold_bcs_wires
CROSSINGS_OUT := build/crossings

.PHONY: crossings crossings-blocks crossings-march
crossings: crossings-blocks crossings-march

# each block's shortest bench, nominal devices
crossings-blocks: all
	$(SIGNOFF) sim runs/crossings.toml decoder_tb cell --corner $(CROSSINGS) --samples 0 --out $(CROSSINGS_OUT)/blocks
	$(SIGNOFF) sim runs/crossings_column.toml column_tb --corner $(CROSSINGS) --samples 0 --out $(CROSSINGS_OUT)/column

# the whole macro where the falling-edge races meet unlike wires and devices, and slow and hot
# Each corner gets its own supply, so that no 0.96 V run comes along.
crossings-march: all
	$(SIGNOFF) sim runs/crossings.toml march --corner ff_hot_wcs_wires --at vdd=1.32 --out $(CROSSINGS_OUT)/march_ff_hot_wcs_wires
	$(SIGNOFF) sim runs/crossings.toml march --corner ss_cold_bcs_wires --at vdd=1.08 --out $(CROSSINGS_OUT)/march_ss_cold_bcs_wires
	$(SIGNOFF) sim runs/crossings.toml march --corner ss_hot --at vdd=1.08 --out $(CROSSINGS_OUT)/march_ss_hot
