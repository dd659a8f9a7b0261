# The drawn core: layout/core.tcl in Magic with the kit's device generators, and its picture.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout extraction
# build/layout/core.gds and the .mag cells beside it
layout: build/layout/core.gds

# the core as the readout benches simulate it (signoff/maucap.toml): signoff's extraction of the
# drawn core, whose match with the schematic must pass, with each set of parallel fingers as one
# instance
extraction: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds build/xschem/core.spice signoff/core.toml layout/merge_fingers.py
	signoff extract signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^core: ' build/layout/magic.log || { grep -i -m5 'error' build/layout/magic.log; echo "layout/core.tcl did not finish: see build/layout/magic.log"; exit 1; }

# metal and devices, no implants: nwell, diffusion, poly, li, met1-4, MiM
define CORE_PNG
import sys, klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], 0)
view.max_hier()
shown = {(64, 20): 0xc8dcff, (65, 20): 0x30a030, (65, 44): 0x208020, (66, 20): 0xd03030, (67, 20): 0x9060c0,
         (68, 20): 0x3050ff, (69, 20): 0xd0a000, (70, 20): 0x00a0a0, (71, 20): 0xc000c0, (89, 44): 0x404040}
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    key = (p.source_layer, p.source_datatype)
    p.visible = key in shown
    if p.visible:
        p.fill_color = p.frame_color = shown[key]
        p.dither_pattern = 0 if key == (64, 20) else 5
    view.set_layer_properties(it, p)
    it.next()
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box.enlarged(2, 2))
view.save_image(sys.argv[2], 640, int(640 * (box.height() + 4) / (box.width() + 4)))
endef
export CORE_PNG

# the picture for the README (committed)
doc/core_layout.png: build/layout/core.gds
	$(KLAYOUT_PYTHON) -c "$$CORE_PNG" $< $@
