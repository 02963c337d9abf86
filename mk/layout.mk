# THURA layouts

MAGIC ?= magic
LAYOUT_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/thura_column.gds
DECODER_GDS := build/thura_decoder.gds
LINES_GDS := build/thura_line_drivers.gds

.PHONY: layout
layout: $(LAYOUT_GDS) $(DECODER_GDS) $(LINES_GDS)

# draw each block in batch
# Magic exits 0 on a script error, so the old GDS is removed first and the new one must exist afterwards.
$(LAYOUT_GDS) $(DECODER_GDS) $(LINES_GDS): build/thura_%.gds: layout/thura_%.tcl layout/thura_draw.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) $< < /dev/null > build/thura_$*.log 2>&1
	@test -f $@ || { tail -n 20 build/thura_$*.log; echo "layout: magic wrote no $@" >&2; exit 1; }
	@grep "^layout:" build/thura_$*.log

# picture of the drawn column for the README, committed as doc/thura_column.png
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	$(PYTHON) scripts/render_layout.py $(LAYOUT_GDS) doc/thura_column.png --width 180 --height 1000

# close view of rows 0 and 1, two mirrored cells that share their upper edge, as doc/thura_cells.png
.PHONY: layout-cells-png
layout-cells-png: $(LAYOUT_GDS)
	$(PYTHON) scripts/render_layout.py $(LAYOUT_GDS) doc/thura_cells.png --width 500 --height 330 --window -0.1 0.1 7.3 4.86

# THURA core assembly
CORE_GDS := build/thura_core.gds
CORE_LEF := build/thura_core.lef
BLOCK_GDS := $(LAYOUT_GDS) $(DECODER_GDS) $(LINES_GDS)

layout: $(CORE_GDS) $(CORE_LEF)

# draw the core from the three blocks in one session, then write its abstract with every wire hidden
$(CORE_GDS) $(CORE_LEF) &: layout/thura_core.tcl layout/thura_draw.tcl $(BLOCK_GDS)
	mkdir -p $(@D)
	rm -f $(CORE_GDS) $(CORE_LEF)
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) $< < /dev/null > build/thura_core.log 2>&1
	@for file in $(CORE_GDS) $(CORE_LEF); do \
		test -f $$file || { tail -n 20 build/thura_core.log; echo "layout: magic wrote no $$file" >&2; exit 1; }; \
	done
	@grep "^layout:" build/thura_core.log

# picture of the whole core, committed as doc/thura_core.png
.PHONY: layout-core-png
layout-core-png: $(CORE_GDS)
	$(PYTHON) scripts/render_layout.py $(CORE_GDS) doc/thura_core.png --width 1200 --height 420
