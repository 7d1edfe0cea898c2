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
 sel[1:0] en clk --> sp4t_sequencer --> 8 controls --> sp4t_driver (12 inverters)
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads), from the `signoff run signoff/waspfourthrow.toml` that `.ci/run` made on a clean clone of
commit ee0426e, worst over the five corners unless the corner says otherwise. Nothing is extracted yet, so no figure
here is from a layout. Extraction will carry capacitance but no substrate coupling, so extracted
isolation figures will flatter the silicon.

| figure | limit | worst | corner | source |
|---|---|---|---|---|
| insertion loss at 10 GHz | at most 3.5 dB | 1.43 dB | ss_hot | schematic |
| isolation at 10 GHz | at least 35 dB | 47.1 dB | ss_hot | schematic, no substrate coupling |
| return loss, 2 to 10 GHz | at least 10 dB | 18.1 dB | ss_hot | schematic |
| isolation at 6 GHz (stretch) | at least 45 dB | 51.4 dB | ss_hot | schematic, no substrate coupling |
| input P1dB at 5 GHz | at least 0 dBm | 9.0 dBm | ff_hot | schematic |
| input P1dB at 5 GHz, `p1db` bench on `sp4t_core` | at least 0 dBm | 10.7 dBm | tt | schematic (core not drawn yet) |
| IIP3 at 5 GHz (stretch) | at least 13 dBm | 18.6 dBm | ff_hot | schematic |
| select edge to within 0.5 dB | at most 25 ns | 18.1 ns | ss_cold | schematic |
| enable rising to within 0.5 dB | at most 25 ns | 18.1 ns | ss_cold | schematic |
| wrong routes, full sequence | 0 | 0 | tt | schematic |
| wrong routes, short sequence | 0 | 0 | every corner | schematic |
| break-before-make, 5 mismatch samples | at least 0 ns | 3.33 ns | tt sample 3 | schematic |
| static supply current, enable high | at most 20 uA | 0.039 uA | tt | schematic |
| static supply current, enable low | at most 20 uA | 0.044 uA | tt | schematic |

The rows of the Verilog-A model, the logic's Icarus bench and reset test, and the OpenROAD flow of
the sequencer are not built yet. They stand in `signoff/pending` with the drawn core and the three
planted faults that come with those parts.

## Blocks

| cell | source | contents |
|---|---|---|
| `sp4t_arm1` .. `sp4t_arm4` | `cells/sp4t_armN.sch` (xschem) | series device, inner shunt, arm line as an estimated wire load, output shunt sized for its throw, three 7 kOhm rhigh gate resistors, 20 kOhm bias resistor |
| `sp4t_core` | `cells/sp4t_core.spice` | the four arms at `com`, with its 20 kOhm bias resistor and wire load; the block that will be drawn |
| `sp4t_lmatch` | `cells/sp4t_lmatch.spice` | series matching inductor, L = 0.4 nH with Q = 12 at 10 GHz (2.09 ohm in series), outside the core |
| `sp4t_driver` | `cells/sp4t_driver.sch` (xschem) | twelve inverters, one per gate |
| `sp4t_sequencer` | `rtl/sp4t_sequencer.sv` | synchronisers and break-before-make decode, synthesised to 45 SG13G2 cells (674 transistors) |
| `waspfourthrow` | `cells/waspfourthrow.spice` | the top level |

## Ports

| port | kind | description |
|---|---|---|
| `rfc` | RF | common port, through the matching inductor, 50 ohm |
| `rf1` .. `rf4` | RF | throws, 50 ohm, DC at ground |
| `sel0`, `sel1` | input | throw select, `sel` = 0 selects `rf1`, asynchronous to `clk` |
| `en` | input | enable, asynchronous. Low turns every series device off and every shunt device on |
| `clk` | input | sequencer clock, 250 MHz |
| `vdd` | supply | 1.2 V, 1.08 to 1.32 V |
| `vss` | ground | substrate and RF ground |

## Building and testing

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice, xschem, Yosys, Icarus Verilog, tclsh
with tcllib, and `signoff`, the sign-off command of the machine. Only a last line of `SIGNOFF PASS`
from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is where the design stands today.

| command | what it does |
|---|---|
| `make` | builds the netlists, the sequencer and the bench stimuli, then runs the typical benches |
| `make test` | runs the tcltest suite and the sequencer's Icarus bench, then `signoff run` on each configuration in `signoff/` |

`make iip3` runs the two-tone IIP3 bench at typical on its own.

## Bench run times

Wall time of one run of each bench in that CI run, with up to eight runs in parallel on eight cores
and one ngspice thread a run. The sign-off part took 25 minutes and the whole of `.ci/run` about 27.

| bench | one run | runs in CI |
|---|---|---|
| sparam | 1 s | 5 corners, and 5 more for the planted fault |
| p1db_schematic | 32 to 37 s | 5 corners |
| p1db | 32 s | tt |
| iip3 | 6 to 8 s | 5 corners |
| switching | 12 to 13 min, 21 min at ss_cold | 5 corners and 5 mismatch samples |
| function | 6 min | tt |
| idle | 3 min | tt |

The switching runs set the total. On a machine with two cores the same run would take roughly
three times as long.
