# sp4t_core extracted, with the fingers of each transistor merged back into one device

CORE_EXTRACTED = build/extracted/sp4t_core.merged.spice

.PHONY: extracted

extracted: $(CORE_EXTRACTED)

# Magic writes each finger as a device of its own, and the kit's RF card then applies its
# one- and two-finger corrections to every finger, so we merge them into the schematic's ng=8.
# The logs go to a folder of their own because signoff empties its --out folder.
$(CORE_EXTRACTED): $(CORE_GDS) build/spice/sp4t_core.spice signoff/sp4t_core.toml scripts/merge_fingers.tcl
	@rm -f $@
	$(SIGNOFF) extract signoff/sp4t_core.toml sp4t_core --out build/extracted/logs
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/sp4t_core.spice $@
