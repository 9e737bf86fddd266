# gm_cell layout and the schematic that LVS holds it to

LAYOUT_OUT := build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GM_CELL_SOURCES := spice/gm_cell.spice build/xschem/ota_cm.spice build/xschem/cmfb_dda.spice
GM_CELL_SHEETS := xschem/ota_cm.sch xschem/cmfb_dda.sch

.PHONY: layout

layout: $(LAYOUT_OUT)/gm_cell.gds $(LAYOUT_OUT)/gm_cell.schematic.spice

# Magic goes on after a Tcl error, so only the script's closing line counts as success.
$(LAYOUT_OUT)/gm_cell.gds: layout/gm_cell.tcl
	@command -v magic >/dev/null || { echo "layout: magic not found" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $@
	LAYOUT_DIR=$(LAYOUT_OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl \
		< /dev/null > $(LAYOUT_OUT)/gm_cell.log 2>&1 || true
	@grep '^gm_cell: .* devices placed' $(LAYOUT_OUT)/gm_cell.log && test -s $@ || \
		{ grep -E '^gm_cell:|Error' $(LAYOUT_OUT)/gm_cell.log >&2; echo "layout: see $(LAYOUT_OUT)/gm_cell.log" >&2; rm -f $@; exit 1; }

# The wire estimates (Cw_*) stand for wiring that the layout now has, and LVS refuses ideal
# elements, so they are dropped here. Their count must equal the schematics' own.
$(LAYOUT_OUT)/gm_cell.schematic.spice: $(GM_CELL_SOURCES) $(GM_CELL_SHEETS)
	@mkdir -p $(LAYOUT_OUT)
	awk 'toupper($$1) ~ /^CW_/ {dropped++; skip=1; next} skip && /^\+/ {next} {skip=0; print} \
		END {print "* " dropped+0 " wire estimates dropped"}' $(GM_CELL_SOURCES) > $@
	@expected=$$(( $$(cat $(GM_CELL_SHEETS) | grep -c 'name=Cw_') + $$(grep -ci '^cw_' spice/gm_cell.spice) )); \
	if ! grep -qx "\* $$expected wire estimates dropped" $@; then \
		echo "layout: $$(tail -1 $@ | cut -c3-), the schematics hold $$expected" >&2; rm -f $@; exit 1; fi
	@if grep -qiE '^[clrvie]' $@; then echo "layout: $@ still holds an ideal element" >&2; grep -iE '^[clrvie]' $@ >&2; rm -f $@; exit 1; fi

# picture of the layout for the documents
.PHONY: layout_png
layout_png: $(LAYOUT_OUT)/gm_cell.gds layout/gm_cell_png.py
	@command -v klayout >/dev/null || { echo "layout_png: klayout not found" >&2; exit 1; }
	klayout -zz -r layout/gm_cell_png.py -rd gds=$< -rd png=doc/gm_cell_layout.png

# CI builds everything through all, and signs gm_cell off on this layout
all: layout
