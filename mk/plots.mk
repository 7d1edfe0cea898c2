# Datasheet curves outside CI: make plot-tools once, then make plots

GNUPLOT ?= gnuplot
comma := ,
PLOT_CORNERS = tt,ss_hot,ff_cold
PLOT_TABLES = build/plots/tables

.PHONY: plots plot-tools

# gnuplot comes from the distribution's packages
plot-tools:
	command -v $(GNUPLOT) >/dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }

plots: netlists extracted plot-tools
	rm -rf build/plots
	$(SIGNOFF) sim studies/plots.toml sparam_curves --corner $(PLOT_CORNERS) \
	  -j $(JOBS) --out build/plots/sparam
	$(SIGNOFF) sim studies/plots.toml gain_curve --corner tt --out build/plots/gain
	$(SIGNOFF) sim signoff/waspfourthrow.toml switching --corner tt --samples 0 --out build/plots/switching
	mkdir -p $(PLOT_TABLES)
	for corner in $(subst $(comma), ,$(PLOT_CORNERS)); do \
	  $(TCLSH) scripts/plots.tcl sparam $(PLOT_TABLES)/sparam_$$corner.txt \
	    build/plots/sparam/spec/sparam_curves/$$corner || exit 1; \
	done
	$(TCLSH) scripts/plots.tcl gain $(PLOT_TABLES)/gain_tt.txt 'build/plots/gain/spec/gain_curve/tt/p1db_*.dat'
	$(TCLSH) scripts/plots.tcl switching $(PLOT_TABLES)/switching_tt.txt \
	  build/plots/switching/spec/switching/tt/switching.dat 2.5e9 0.2
	$(GNUPLOT) -e "tables='$(PLOT_TABLES)'; out='doc'" scripts/plots.gp
	$(MAKE) layout-png
