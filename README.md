# waspfourthrow

waspfourthrow is a single-pole four-throw RF band-select switch on IHP SG13G2, with its own gate
drivers and break-before-make sequencer. A common port `rfc` is routed to one of the four throws
`rf1` to `rf4`, chosen by a 2-bit select, while the other three are grounded through shunt devices.
It carries the high-isolation series-shunt SP4T of Cardoso's thesis ("Design of High-Isolation and
Wideband RF Switches in SiGe BiCMOS Technology for Radar Applications", section 2.3) to bulk
`sg13_lv_nmos` devices and one 1.2 V supply.

```
            +---------+   com   +--------------------------- sp4t_core ----+
 rfc o------| lmatch  |---------+--[ser1]--x1--+--- line --+---------------o rf1
            | 0.4 nH  |         |              [shi1]       [sho1]
            | Q = 12  |         +--[ser2]-- ... arm 2 ... ------------------o rf2
            +---------+         +--[ser3]-- ... arm 3 ... ------------------o rf3
                                +--[ser4]-- ... arm 4 ... ------------------o rf4
                                     ^ each gate through its own 7 kOhm rhigh resistor
 sel[1:0] en clk --> sp4t_sequencer --> 8 controls --> sp4t_driver (level shifters, 12 inverters)
                                                             ^ pull-downs on vneg
 nbias --> sp4t_bias_osc --phase--> sp4t_bias_pump --> vneg: vss with nbias low, -vdd/2 with nbias high
```

## Results

Each figure is the worst over the five corners of the lock unless a corner is named. The
extracted column is from the `signoff run` of both configurations that `.ci/run` made on a
clean clone of commit b3745cb, with `sp4t_core` drawn and extracted in every deck that
instantiates it, the level-shifted driver and the negative-bias generator with `nbias` low.
The schematic column is from `signoff sim signoff/waspfourthrow.toml sparam p1db iip3
switching idle --schematic` on commit 7ece17a, with the driver of twelve lv inverters that came
before the mode, and whose arms carry no estimated wire loads since the core is drawn, so it
flatters loss and return loss. The driver, the sequencer and the matching inductor stay
schematics in both columns.

Extraction carries capacitance but no substrate coupling, so every isolation figure from it
flatters the silicon. Every isolation figure also assumes that the ports' ground and the chip
ground are one node (see Ground below).

| figure | limit | schematic | extracted |
|---|---|---|---|
| insertion loss at 10 GHz | at most 3.5 dB | 1.92 dB, ss_hot | 2.27 dB, ss_hot |
| isolation at 10 GHz (no substrate coupling) | at least 35 dB | 45.2 dB, ss_hot | 42.65 dB, ss_hot |
| return loss, 2 to 10 GHz | at least 10 dB | 19.6 dB, ss_hot | 13.6 dB, tt |
| isolation at 6 GHz, stretch (no substrate coupling) | at least 45 dB | 50.3 dB, ss_hot | 47.1 dB, ss_hot |
| core alone, isolation at 10 GHz (no substrate coupling) | at least 35 dB | 45.2 dB, ss_hot | 42.8 dB, ss_hot |
| input P1dB at 5 GHz, `p1db_schematic` | at least 0 dBm | 9.22 dBm, ff_hot | (stays a schematic) |
| input P1dB at 5 GHz, `p1db` | at least 0 dBm, tt | 11.1 dBm | 10.76 dBm |
| IIP3 at 5 GHz, stretch | at least 13 dBm | 19.0 dBm, ff_hot | 18.65 dBm, ff_hot |
| select edge to within 0.5 dB | at most 25 ns | 18.0 ns, ss_cold | 19.2 ns, ss_cold |
| enable rising to within 0.5 dB | at most 25 ns | 18.0 ns, ss_cold | 19.2 ns, ss_cold |
| wrong routes, full sequence (`function`, routed sequencer) | 0, tt | not run | 0 |
| wrong routes, short sequence (`switching`) | 0 | 0 | 0 |
| break-before-make, 5 mismatch samples at tt | at least 0 ns | 3.34 ns | 3.69 ns |
| static supply current, enable high, tt | at most 20 uA | 0.039 uA | 0.81 uA |
| static supply current, enable low, tt | at most 20 uA | 0.044 uA | 0.45 uA |

The core alone is `core_sparam` in `signoff/sp4t_core.toml`, without the matching inductor; its
schematic figure is from `signoff sim signoff/sp4t_core.toml core_sparam --schematic`. The
P1dB of `p1db_schematic` is from the CI run and carries estimated wire loads of its own. With
the level-shifted driver the settling grew by 1.2 ns at ss_cold, the shifters' delay, and the
static current by 0.4 to 0.8 uA, which has not been traced to a block yet. The
settling figures move in steps of 0.4 ns, one period of the 2.5 GHz carrier of `switching`.
signoff labels the rows of `signoff/waspfourthrow.toml` "met on the schematic" in its table
although the core that it simulates there is the extraction (its `netlists/sp4t_core.spice`),
because the driver and sequencer are schematics.

The model, the logic and the flow have rows of their own, from the same CI run:

| figure | limit | result | source |
|---|---|---|---|
| model's loss at 10 GHz less the extracted core's, worst selection | at most 0.3 dB | 0.0002 dB, ff_cold | Verilog-A model against the extracted core, every corner |
| largest singular value of the model's S-matrix, 0.1 to 20 GHz | at most 1 | 0.990, ss_cold | model core alone, every corner |
| model's loss at 2 and 6 GHz less the extracted core's | at most 0.3 dB | 0.014 and 0.025 dB | every corner |
| model's isolation at 2, 6 and 10 GHz less the extracted core's | at most 1 dB | 0.11, 0.16 and 0.03 dB | every corner |
| model's settling less the transistors' | at most 0.5 ns | 0.7 ns, ss_cold (pending) | every corner |
| failed checks of the sequencer's bench around the switch model | 0 | 0 | Icarus, `logic` |
| unknown outputs in the reset test | 0 | 0 | Icarus, `logic` |
| detailed-route DRC and antenna violations of the sequencer | 0 | 0 | OpenROAD flow, `flow` |
| setup slack, slow and fast corners, 5% derate, 250 MHz | at least 0 ns | 0.120 ns, slow | OpenROAD flow, `flow` |
| hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.119 ns, fast | OpenROAD flow, `flow` |

The model agrees so closely at 10 GHz because its parameters are the admittances of the
extracted devices at that frequency, so there it is the extraction rearranged. How well it holds
away from 10 GHz is recorded in `doc/model.rst` (`make model-record`). The logic bench runs the
sequencer's RTL around a behavioural model of the switch whose gate time constants come from the
model's fit at tt (`model/parameters_tt.txt`, made by `make model-parameters`). Its least
break-before-make gap is 3.60 ns over 3,722 transitions, against 3.69 ns from the
transistors (CI run of b3745cb).

Each planted fault is caught in the same run: a driver output shunt wired to a series control
(`insertion_loss_10ghz`), a series pull-down of the driver netlisted as a pMOS (the model row, at
every corner), a series control decoded from one `sel` sample (`logic_bench`), an output
shunt's drain left without its via stack (LVS of the core), and the tie switch's level shifter
in the pump with its two inputs swapped (`pump_current`).

### Negative-bias mode

The mode's rows are the project's own, in `signoff/waspfourthrow.toml`. Every figure is the worst
over the corners that the row names, on the schematic arms unless the extracted core is named,
with the driver and the generator as schematics. The runs are named in `doc/negative_bias.rst`.
Rows not met stand in `signoff/pending` with their figures and attempts.

| figure | limit | result | met |
|---|---|---|---|
| bias oscillator, free-running | at least 40 MHz | 115.2 MHz, ss_hot | yes |
| pump into -0.5 V, clocked at 8.6 ns | at least 40 uA | 94.7 uA, ss_cold | yes |
| driver output resistance, `nbias` low | at most 500 ohm | 413 ohm, ss_hot | yes |
| input P1dB at 5 GHz, schematic arms | at least 14 dBm | 12.9 dBm, ss_hot | no, out of reach |
| input P1dB at 5 GHz, extracted core, tt | at least 14 dBm | 14.3 dBm | yes |
| rated input power at 5 GHz | at least 13 dBm | 12.2 dBm, ss_hot | no, out of reach |
| rated input power with `nbias` low | (printed) | 13.2 dBm, ss_cold | |
| vneg within 10% after `nbias` rises, after power-up | at most 5 us | 0.35 us and 0.36 us, ss_cold | yes |
| vneg settled after `nbias` rises, after power-up | -0.7 to -0.5 V | -0.542 to -0.671 V, -0.536 to -0.672 V | yes |
| vneg settled, five mismatch samples at tt | -0.7 to -0.5 V | -0.605 to -0.617 V | yes |
| overshoot after a change that follows a rest | at most 20 mV | 15.7 mV, ff_hot | yes |
| supply current, clock stopped, tt | at most 20 uA | 8.6 uA | yes |
| select and enable settling | at most 25 ns | 18.8 ns, ss_cold | yes |
| wrong routes in `nbias_switching` and `nbias_modes` | 0 | 0 | yes |
| vneg under one change each 16 ns | -0.7 to -0.5 V | -0.404 V at ss_hot (ss_cold -0.466); lowest -0.677 V, ff_cold | no |
| charge into vneg per change of throw, arms included | at most 1.0 pC | 2.78 pC, ff_hot | no |
| pump's tones at the RF ports | at most -80 dBm | -87.0 dBm, ff_cold | yes |

The power that may be applied, the lower of P1dB and rated power, rises from 9.2 dBm (ff_hot,
where compression binds) to 12.2 dBm (ss_hot, where the devices bind). The mode's
figures are from the clean clone's CI run of commit 6e66318, except the oscillator's and the
pump's, whose output of that run was not kept: they are from a later run on the same cells and
benches, named in `doc/negative_bias.rst`. The interlocked driver, which
spends less charge per change, is kept off main; its figures are in `doc/negative_bias.rst`.

The datasheet is `doc/datasheet.rst`. What changed from the thesis's triple-well devices, and
what it costs in P1dB, is in `doc/bulk_bodies.rst`.

At the crossings of the specification's ranges every row holds too (`doc/crossings.rst`). Slow
transistors with best-case resistors at 85 C give the most loss (2.31 dB), and fast transistors
at 1.08 V and 85 C the least P1dB (8.97 dBm).

## Layout

![sp4t_core layout](doc/sp4t_core_layout.png)

The core is drawn by `layout/sp4t_core.tcl` with the kit's Magic generators and is 145 by
88 um (12,745 um2). Arm 1 points west, arms 2 and 3 south and arm 4 east, around a common node
on TopMetal2 that leaves north to the matching inductor. Every arm is drawn by one procedure and
then turned into place, and its line runs 42 to 43 um on TopMetal2. `layout/README.md` describes
the floorplan, the ground and the pins. In the CI run the kit's DRC found no error, LVS matched
and the planted layout fault (an output shunt's drain left without its via stack) failed LVS.

Magic extracts each finger of the twelve 8-finger devices as a device of its own, and the kit's
RF card then applies its one- and two-finger corrections to every finger. That gave the
schematic's loss despite 454 fF of added wiring, and a P1dB run five times slower.
`scripts/merge_fingers.tcl` therefore joins the fingers of each device again (ng = 8, junction
areas and perimeters summed per node) and both configurations name that netlist as the
extraction. `layout/magic_extraction.toml` gives Magic's own netlist to the merge, because
signoff returns the project's extraction wherever the `extracted` key is set.

### Layout rules of our own

Besides the kit's DRC in `signoff`, `make layout-rules` measures two of the kit's rules on the
drawn core with `scripts/layout_rules.py`, and `make test` runs it last. LU.b asks that every
part of an N+ area outside NWell lies within 20 um of a substrate tie. The script grows the ties
with a 256-sided polygon and bisects to 1 nm, so its figure is a Euclidean upper bound good to
a few nanometres. The second rule is the space beside wide lines, 0.22 um on Metal1 lines wider
than 0.3 um and 0.24 um on Metal2 to Metal5 lines wider than 0.39 um over a parallel run of more
than 1 um, 0.6 um where both width and run pass 10 um, and 5 um on TopMetal2 lines wider than
5 um over a run of more than 50 um. The layers, and what counts as N+, a well, a tie, a width
and a run, follow the kit's KLayout rule deck. We use KLayout's Python module (`$PYTHON_EXE`)
because these figures need Boolean operations, Euclidean growth and edge pairs with their run
lengths, which Magic gives only as pass-or-fail rules. The script exits with 1 when a rule is
broken and 2 when the GDS is missing, unreadable or lacks the cell.

| figure (CI run) | measured | rule |
|---|---|---|
| largest distance from N+ to a substrate tie (LU.b) | 2.66 um | at most 20 um |
| least space beside a wide Metal1 line | 0.26 um | at least 0.22 um |
| least space where width and run pass 10 um, Metal1 to Metal5 | no such pair | at least 0.6 um |
| least space beside a wide Metal2 to Metal5 line | no such pair | at least 0.24 um |
| least space beside a wide TopMetal2 line | 18 um | at least 5 um |

The first CI run of the drawn core found 0.21 um beside a wide Metal1 line, which the kit's DRC
had passed, and the layout was mended (`doc/failures.rst`).

## Ground

The isolation rests on the ground. If the chip ground and the ports' ground share an
inductance, the selected path's currents lift the chip ground and every shunt-grounded throw
follows it. `make ground` runs `sparam` at tt with that inductance swept, here on the extracted
core (commit 7ece17a). The 35 dB limit at 10 GHz holds up to about 13 pH of shared inductance
(36.0 dB at 12 pH and 34.5 dB at 15 pH at ss_hot), far less than one bond wire. The same
inductance in each shunt's own return costs well under 1 dB. So the layout puts a ground beside
each RF pin, returns each throw's output shunt and ties to the ground beside that throw, and
runs a continuous ground between the arms, and the isolation figures assume ground-signal-ground
pads whose grounds meet the chip ground without a shared path.

| shared ground inductance | isolation at 10 GHz | isolation at 6 GHz | loss at 10 GHz |
|---|---|---|---|
| 0 | 45.4 dB | 49.7 dB | 1.90 dB |
| 10 pH | 37.7 dB | 45.1 dB | 1.93 dB |
| 25 pH | 30.9 dB | 39.2 dB | 1.98 dB |
| 50 pH | 25.2 dB | 33.6 dB | 2.07 dB |
| 100 pH | 19.5 dB | 27.8 dB | 2.30 dB |

## Blocks

| cell | source | contents |
|---|---|---|
| `sp4t_arm1` .. `sp4t_arm4` | `cells/sp4t_armN.sch` (xschem) | series device, inner shunt and output shunt on the kit's RF card (`rfmode=1`), output shunt sized for its throw, three 7 kOhm rhigh gate resistors, 20 kOhm bias resistor |
| `sp4t_core` | `cells/sp4t_core.spice`, `layout/sp4t_core.tcl` | the four arms at `com`, with its 20 kOhm bias resistor, drawn in Magic and extracted |
| `sp4t_lmatch` | `cells/sp4t_lmatch.spice` | series matching inductor, L = 0.4 nH with Q = 12 at 10 GHz (2.09 ohm in series), outside the core |
| `sp4t_driver` | `cells/sp4t_driver.sch` (xschem) | eight level shifters from vss..vdd to vneg..vdd and twelve inverters from vdd to vneg, one per gate, all on sg13_hv with their NMOS in isolated p-wells |
| `sp4t_bias_osc` | `cells/sp4t_bias_osc.sch` (xschem) | ring oscillator of 115 MHz or more, run only while `nbias` is high and a comparator finds the tap of an rhigh divider from vdd to vneg above vss |
| `sp4t_bias_pump` | `cells/sp4t_bias_pump.sch` (xschem) | cross-coupled negative charge pump with 1 pF flying capacitors, a 64 pF reservoir and the hv switch that ties vneg to vss while `nbias` is low |
| `sp4t_sequencer` | `rtl/sp4t_sequencer.sv` | synchronisers and break-before-make decode, synthesised to 45 SG13G2 cells (674 transistors) |
| `sp4t_sequencer`, routed | `flow/config.mk`, `flow/sp4t_sequencer.sdc` | the same RTL through the stock OpenROAD flow, 67 cells after repair and clock tree in a 94.3 um square die, kept in `build/`; `make routed` converts its netlist to SPICE for the `function` bench |
| `sp4t_arm` model | `model/sp4t_arm.va` (OpenVAF) | one arm as admittances that follow their gates, each gate an RC, parameters fitted at each corner by `scripts/model_fit.tcl` (`doc/model.rst`) |
| `waspfourthrow` | `cells/waspfourthrow.spice` | the top level |

## Ports

| port | kind | description |
|---|---|---|
| `rfc` | RF | common port, through the matching inductor, 50 ohm |
| `rf1` .. `rf4` | RF | throws, 50 ohm, DC at ground |
| `sel0`, `sel1` | input | throw select, `sel` = 0 selects `rf1`, asynchronous to `clk` |
| `en` | input | enable, asynchronous. Low turns every series device off and every shunt device on |
| `clk` | input | sequencer clock, 250 MHz |
| `nbias` | input | 1 selects the negative-bias mode. Asynchronous and static: it may change at any time, also while a throw is routed |
| `vdd` | supply | 1.2 V, 1.08 to 1.32 V |
| `vss` | ground | substrate and RF ground |

## Building and testing

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice, xschem, Magic, KLayout with its
Python module (in `$PYTHON_EXE`, default `/opt/eda/bin/python3`), OpenVAF, Yosys, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), tclsh
with tcllib, and `signoff`, the sign-off command of the machine. `make plots` also needs
gnuplot, which `make plot-tools` installs from the distribution's packages. Only a last line of `SIGNOFF PASS`
from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists, the sequencer, the bench stimuli, the layout and its extraction, then runs the typical benches |
| `make test` | runs the tcltest suite, then `signoff run` on each configuration in `signoff/`, then our own layout rules |
| `make model` | compiles the Verilog-A model into `build/model/sp4t_arm.osdi` (also part of `make netlists`) |
| `make model-parameters` | refits the model at tt and rewrites `model/parameters_tt.txt`, which the logic bench reads |
| `make model-record` | S-parameters from 0.1 to 20 GHz on the model and the extracted core at every corner and crossing (`doc/model.rst`) |
| `make sequencer-sim` | the sequencer's Icarus bench and reset test, as the `logic` bench runs them |
| `make flow`, `make flow-layout` | the sequencer through the stock OpenROAD flow in `build/flow` (once a CI run, ahead of sign-off, whose `flow` bench reads it), and a picture of the routed block |
| `make routed` | the routed netlist as SPICE (`sp4t_sequencer_routed`) and the whole circuit with it, for the `function` bench |
| `make layout`, `make extracted` | draws the core into `build/gds/sp4t_core.gds`, and extracts it with its fingers merged |
| `make layout-png` | renders `doc/sp4t_core_layout.png` |
| `make iip3` | the two-tone IIP3 bench at typical on its own |
| `make ground` | `sparam` at tt with 0 to 100 pH of shared ground inductance |
| `make crossings` | `sparam`, `p1db_schematic` and `switching` at five crossings of the ranges (`studies/waspfourthrow.toml`) |
| `make currents` | the channel and junction currents of the off devices at 9 and 14 dBm, at tt and ff_hot |
| `make bulk` | `p1db_schematic` at tt and ff_hot with the arms as drawn and with every body floated (`doc/bulk_bodies.rst`) |
| `make plots` | reruns the simulations behind the datasheet's curves and redraws `doc/*.png` |

## Bench run times

Wall time of one run of each bench in the CI run of a clean clone of commit 6e66318 with an
empty HOME, with up to eight runs in parallel on eight cores and one ngspice thread a run. The
whole of `.ci/run` took 27.6 minutes and 169 CPU-minutes (user and system time of the run and
its children), exit 0 with `SIGNOFF OPEN`. That is within the 30 minutes aimed at on eight cores
and no run took over 12 minutes, but it is over the 150 CPU-minutes that a machine of two cores
needs for CI's 120 minutes, so `ci_time` stands open in `signoff/pending`. The times are read
from the run folders, so runs that shared the cores read slower than alone.

| bench | one run | runs in CI | CPU-minutes |
|---|---|---|---|
| sparam | 5 to 6 s | 5 corners, and more for the planted driver fault | 0.5 |
| p1db_schematic | 29 to 69 s | 5 corners | 3.9 |
| p1db | 34 s | tt | 0.6 |
| iip3 | 45 to 48 s | 5 corners | 3.8 |
| switching | 158 to 299 s | 5 corners and 5 mismatch samples | 31.7 |
| function and function_continued, routed sequencer | 308 s and 274 s | tt | 9.7 |
| idle | 37 s | tt | 0.6 |
| model | 45 to 51 s | 5 corners, and again for the planted driver fault | 4.0 |
| logic | 2 s | once, and once more for the planted logic fault | 0.1 |
| bias_osc, bias_pump, driver_resistance | 44 to 61 s, 22 to 29 s, 15 to 21 s | 5 corners each | 7.8 |
| p1db_nbias_schematic | 85 to 121 s | 5 corners | 8.8 |
| p1db_nbias | 78 s | tt | 1.3 |
| stress | 115 to 144 s | 5 corners | 10.5 |
| nbias_startup | 153 to 198 s | 5 corners and 5 mismatch samples | 29.9 |
| nbias_idle | 216 s | tt | 3.6 |
| nbias_load, with the spur record | 213 to 254 s | 5 corners | 19.3 |
| nbias_switching | 154 to 184 s | 5 corners | 14.6 |
| nbias_modes | 142 and 167 s | tt and ss_cold | 5.2 |
| nbias_modes_low | 102 and 108 s | tt and ss_cold | 3.5 |
| builds, flow, tcltest, layout and the planted faults | the rest of the run | once | about 10 |

`switching` and `nbias_switching` step at 20 ps, 20 points of the 2.5 GHz carrier, and the
`function` and mode decks at 50 ps, 20 points of their 1 GHz carrier. `function` runs its
sequence in two decks side by side, the second from a power-up into rf2, each checked for wrong
routes at tt.

`switching` runs at a 2.5 GHz carrier with a 10 ps step, where it ran at 10 GHz with a 2.5 ps
step before. At ss_cold and tt its settling came out within one carrier period (0.4 ns) of the
10 GHz run and its break-before-make within 0.14 ns. At 2.5 GHz a throw whose shunts stay off
reads about 39 dB below the selected one (an estimate, not simulated), more than the 30 dB that
the route check asks of an unselected throw. The check therefore catches wrong series routes and
overlaps but no longer a shunt left off. The isolation rows of `sparam` cover the shunts.
