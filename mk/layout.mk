# Slice layout

.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Draw the slice with the kit's devices
layout: build/layout/katlix_slice.gds

build/layout/katlix_slice.gds: layout/katlix_slice.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 || true
	@grep '^katlix_slice: [0-9]' build/layout/magic.log
	@test -s $@ || { echo "Magic wrote no layout; see build/layout/magic.log"; exit 1; }

# Picture of the slice for the user guide
layout-png: build/layout/katlix_slice.gds
	$(or $(PYTHON_EXE),python3) scripts/slice_png.py $< doc/katlix_slice_layout.png
