# xschem netlisting

XSCHEM ?= xschem
XSCHEM_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem keeps its user state in $HOME/.xschem. CI may run with HOME empty or
# unset, so we fall back to a folder under build/.
XSCHEM_HOME := $(if $(strip $(HOME)),$(HOME),$(CURDIR)/build/home)

# top_is_subckt writes the schematic as a .subckt named after it, with no
# .end and no model include. undo_type memory lets several runs share one
# $HOME/.xschem. A missing symbol still leaves a netlist behind, so we also
# reject any "IS MISSING" line.
build/spice/%.spice: cells/%.sch
	@test -n "$(PDK_ROOT)" || { echo "xschem: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEM_RC)" || { echo "xschem: no rcfile $(XSCHEM_RC)" >&2; exit 1; }
	@mkdir -p $(@D) "$(XSCHEM_HOME)/.xschem"
	@rm -f $@
	HOME="$(XSCHEM_HOME)" PWD="$(CURDIR)" $(XSCHEM) -n -s -q -x \
	  --rcfile "$(XSCHEM_RC)" \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o "$(CURDIR)/$(@D)" $< || { rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem: $@ was not written" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem: $@ has a missing symbol" >&2; rm -f $@; exit 1; }
	@! grep -in '^\.\(end\|include\|lib\) *$$\|^\.\(include\|lib\) ' $@ || { echo "xschem: $@ is not a bare subcircuit" >&2; rm -f $@; exit 1; }
