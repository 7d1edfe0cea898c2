# sp4t_core layout: Magic draws it with the kit's generators, then the layers that Magic
# leaves off rhigh are added

MAGIC ?= magic
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS = build/gds/sp4t_core.gds

.PHONY: layout layout-png

layout: $(CORE_GDS)

# Magic stops at the first Tcl error and then waits for stdin, so stdin is closed and the
# GDS, written last, must be there afterwards.
$(CORE_GDS): layout/sp4t_core.tcl scripts/rhigh_layers.py
	@test -f "$(MAGIC_RC)" || { echo "layout: no Magic rcfile $(MAGIC_RC)" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile "$(MAGIC_RC)" layout/sp4t_core.tcl < /dev/null > build/gds/sp4t_core.magic.log 2>&1 \
	  || { tail -20 build/gds/sp4t_core.magic.log >&2; exit 1; }
	@test -s $@ || { tail -20 build/gds/sp4t_core.magic.log >&2; echo "layout: Magic wrote no $@" >&2; exit 1; }
	$(PYTHON_EXE) scripts/rhigh_layers.py $@ || { rm -f $@; exit 1; }

# picture for the documentation, kept out of CI
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(CORE_GDS) doc/sp4t_core_layout.png
