# sp4t_core extracted, with the fingers of each transistor merged back into one device

CORE_EXTRACTED = build/extracted/sp4t_core.merged.spice

.PHONY: extracted

extracted: $(CORE_EXTRACTED)

# Magic writes each finger as a device of its own, and the kit's RF card then applies its
# one- and two-finger corrections to every finger, so we merge them into the schematic's ng=8.
# The sign-off configurations name the merged netlist as the extraction, and signoff then
# returns that file, so Magic's own netlist comes from a configuration without that key.
# The logs go to a folder of their own because signoff empties its --out folder.
# Magic also gives each rhigh body a node of its own, tied off through a 1e15 ohm Rfloat, and
# resistor_bodies.tcl folds those nodes back onto the resistors' terminals.
$(CORE_EXTRACTED): $(CORE_GDS) build/spice/sp4t_core.spice layout/magic_extraction.toml \
		scripts/merge_fingers.tcl scripts/resistor_bodies.tcl
	@rm -f $@ build/extracted/magic/sp4t_core.spice build/extracted/sp4t_core.fingers.spice
	$(SIGNOFF) extract layout/magic_extraction.toml sp4t_core --to build/extracted/magic --out build/extracted/logs
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/magic/sp4t_core.spice build/extracted/sp4t_core.fingers.spice
	$(TCLSH) scripts/resistor_bodies.tcl build/extracted/sp4t_core.fingers.spice $@
