# Our own measurement of LU.b and the wide-line spaces on the drawn core

LAYOUT_RULES_GDS ?= build/gds/sp4t_core.gds
LAYOUT_RULES_TOP ?= sp4t_core

.PHONY: layout-rules

layout-rules:
	@test -f $(LAYOUT_RULES_GDS) || { echo "layout-rules: $(LAYOUT_RULES_GDS) is missing" >&2; exit 1; }
	@mkdir -p build
	set -o pipefail; $(PYTHON_EXE) scripts/layout_rules.py $(LAYOUT_RULES_GDS) $(LAYOUT_RULES_TOP) \
		| tee build/layout_rules.txt
