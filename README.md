# wadcurrentcds

wadcurrentcds is a current-mode pixel readout channel with a clocked current
comparator, on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It reads one
column of 40 pixels and decides, pixel by pixel, whether the correlated
double-sampled (CDS) signal current is above a threshold current from the
bench. It is the thresholding path of an always-on vision sensor that outputs
a binary image.

The pixel's readout pfet works in triode with its drain held near vdd - 0.15 V
by a virtual ground, so its current is linear in the photodiode voltage. A
current memory stores the integrated current, the pixel is reset, and the
difference between the stored and the reset current is the CDS output, free
of the readout's threshold. An output mirror compares it with the threshold
current on a small reset node, and a StrongARM latch decides its sign. A
SystemVerilog sequencer makes every phase from one clock at 16 times the
pixel rate (64 MHz at 4 Mpixel/s).

```
              vdd                 vdd                     vdd
               |                   |                       |
  pd ---||--- readout (triode)   J 10 uA              threshold mirror (iref)
  |            |                   |                       |
 reset      row switch             m --- rd --- output mirror --- r --- latch --- q
 (nfet)        |                   |                       |        (replica node)
            column --- colsw --- x [virtual ground] --> copy into m
            (39 more pixels)         vref                  iout (test copy)
```

## Results

The table holds the specification's rows as `signoff run
signoff/channel.toml` measured them (fixed seeds 1 to 40 for the mismatch
rows). The core (virtual ground, memory, output mirror and latch) is drawn by
`layout/core.py`, and every channel row simulates it from its GDS as Magic
extracts it, with capacitance; the pixels and the column switch stay
schematic. signoff's own wording says "on the schematic" for these rows,
because some cells of the netlist are schematic. The virtual ground's loop
must be opened inside the core, so `vg_loop` runs the virtual ground and the
memory from their schematics with the wiring that extraction finds on x and
m. The model's agreement compares the real-number model, with parameters
from block runs of the extracted core, against the transistor column at tt.
A row that is not met stands in `signoff/pending` with its reason.
`doc/datasheet.rst` holds the same figures with the pins, operating
conditions and main curves.

| Row | Limit | Worst value | Where | Status | Source |
|---|---|---|---|---|---|
| function_typical (right decisions of 8 reads, tt) | at least 8 | 8 | tt | met | extracted core |
| function (every corner) | at least 8 | 8 | every corner | met | extracted core |
| offset_sigma (CDS offset sigma, 40 samples) | at most 20 nA | 17.5 nA | ff_cold | met (13.8 tt, 9.9 ss_hot, 14.8 ss_cold) | extracted core |
| decide_yield (right at 60 nA either side, 1.62 V) | at least 0.95 | 1 | all six | met | extracted core |
| settling (4 Mpixel/s) | at most 20 nA | 62.3 nA | ss_hot | pending (13.8 nA at full scale, 62.3 nA for the dark read after it) | extracted core |
| linearity | at most 4 % | 2.88 % | ss_cold | met | extracted core |
| vg_phase_margin | at least 45 deg | 58.1 deg | ff_cold | met | schematic vg and cmem, extracted wiring |
| power (full scale, 4 Mpixel/s) | at most 70 uW | 68.1 uW | tt | met | extracted core |
| startup (x against vref after the ramp) | at most 10 mV | 0.89 mV | ss_cold | met | extracted core |
| model_agreement (model against transistors on the CDS transfer) | at most 2 % | 0.73 % | tt | met | model and extracted core |
| logic_bench (failures around the model) | 0 | 0 | | met | Icarus |
| logic_reset (unknown outputs after reset) | 0 | 0 | | met | Icarus |
| flow_violations | 0 | 0 | | met | OpenROAD |
| flow_slack_slow, flow_slack_fast (5 % derate, 12.5 ns clock) | at least 0 ns | 0.836 ns, 0.198 ns | slow, fast | met | OpenROAD |
| offset_sigma_stretch (stretch) | at most 10 nA | 17.5 nA | ff_cold | missed | extracted core |
| settling_8mps (stretch) | at most 20 nA | 410 nA | ss_hot | missed | extracted core |

The nominal passes of the mismatch run put the CDS output 2.2 nA (ff_cold),
7.2 nA (tt), 11.0 nA (ss_hot) and 18.6 nA (ss_cold) under the pixel's own
difference, and between 18.6 nA under and 3.8 nA over at the six 1.62 V
conditions of decide_yield.

The drawn core (`signoff run signoff/core.toml`) is 168 um by 266 um
(44,584 um2). It has no DRC error in KLayout's deck or in Magic's rules, and
LVS matches. Its own row, `core_read` (four pixels at 60 nA either side of
a 1 uA threshold, with a real column), reads 4 of 4 at tt, ss_hot and
ff_cold on the extracted core. The planted layout fault
(`tests/faults/layout_iout_unit.patch`, one iout unit's drain on r) is
caught by LVS, and the planted circuit fault
(`tests/faults/memory_switch_phase.patch`) fails `function_typical`. Two more
faults guard the model and the logic. The memory's storage capacitor drawn
at four times its area (`tests/faults/storage_mim_fourfold.patch`) leaves
the memory short of settling in its sample slots, which the model's constant
injection offset cannot follow, and fails `model_agreement` (3.1 %). rd held
through slot 15, so that it overlaps the next smp by one slot
(`tests/faults/logic_smp_rd_overlap.patch`), fails `logic_bench`.

The extracted core first read 18 to 59 nA low and decided every +60 nA pixel
of `core_read` dark. Splitting the read by device currents of the extracted
netlist found the latch's own wiring, m coupled to the held gate, the output
diode starting from the sample level and a replica node lighter than r, and
each was mended (doc/design_review.rst, cases D1 to D5). The settling row
stays open: the dark read after a full-scale one carries the pixel reset's
own charge into the output diode, which discharges slowly at its standing
current. The mismatch split by stage is in `doc/error_budget.rst`, and the
design failures met on the way, with every attempt at the open row, are in
`doc/failures.rst`. `doc/crossings.rst` holds the block benches at the
crossings of the ranges.

## Using it

```
make run             # the model's binary image of a 40 x 40 scene, then the transistor column at tt
make test            # build, pytest, then signoff run on every configuration in signoff/
make layout          # build/gds/core.gds from layout/core.py and the block netlists
make model-frames    # the model's frame FPN and linearity, and the scene's image
make model-params    # model/params_tt.txt from the model bench at tt
make logic           # the logic bench around the model and the reset test, in Icarus
make flow            # the sequencer through the stock OpenROAD flow (about 1.5 min)
make datasheet-plots # the datasheet's curves in doc/img/ from their runs
make crossings       # each block's bench at the crossings of the ranges, into doc/crossings.rst
```

`make` alone builds the sequencer for ngspice's d_cosim, the recorded
sequencer edges for the one-row benches, the gm/ID and U0/U1 tables and the
core's GDS under `build/`. `make plots` rewrites the committed plots in
`doc/img/`, and `make layout-plot` the picture of the core.

The project needs `signoff`, the sign-off command installed on the design
machines, and the tools it drives (ngspice 45 with d_cosim, Icarus Verilog,
Yosys, OpenROAD, Magic, Netgen, KLayout) with the SKY130 kit under
`$PDK_ROOT`. `.ci/run` installs the Debian and Python packages that the
project uses and checks that these tools are present. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

The project root must be a lowercase path, because ngspice lowercases the
path that d_cosim is given.

On this machine (8 cores) `.ci/run` took 1238 s on a clean clone: 4 s for
packages, under 1 s for the tool check, 15 s for the Python venv and 1219 s
for `make test`. Of that, the channel's rows took 1046 s (most of it the 400
mismatch runs of `mc` on the extracted core, besides the model bench and the
OpenROAD flow), its three planted faults 99 s, and the core's configuration
about 35 s. On a 2-core machine expect about four times the signoff part.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file (pixel, colsw, vg, cmem, outmirror, latch) and the levels above (core, column); spice/core.spice is the drawn core's LVS schematic |
| `layout/` | the gdstk script that draws the core, and the script that plots it |
| `rtl/` | the phase sequencer, its Icarus self-check, the logic bench around the model and the reset test |
| `model/` | the real-number model of the column, the frame and transfer testbenches, and the parameters at tt |
| `flow/` | the script, configuration and constraints that take the sequencer through OpenROAD |
| `benches/` | the ngspice benches that the specification's rows name, their shared fixture, the core's own bench, and the block benches with their configuration (`benches/blocks/blocks.toml`, not run by CI) |
| `tools/` | gm/ID tables, the U0/U1 fit, the sequencer edge recorder, the model and logic benches, the frame generator, the datasheet plots, and the measurement code of the bench post-scripts |
| `signoff/` | the channel's configuration with its locked limits, the drawn core's configuration, and the pending list |
| `tests/` | pytest, planted faults (`tests/faults/`) and the project's own test inputs (`tests/cases/`) |
| `doc/` | error budget, design review, failure log, crossing runs, the datasheet plots and the layout picture |

## Notes on the benches

The function bench runs the live sequencer through d_cosim with Icarus, and
kit buffer cells drive every switch gate. The other transistor benches read
one pixel row over and over, and need a nominal pass and a mismatch pass in
one ngspice run. Icarus under d_cosim does not start again after a `reset`,
so these benches replay the sequencer's own edges, recorded from the same
RTL by `tools/phases.py`, through the same kit buffers.

The power figure covers the supply and every bench bias source of the analog
channel with its switch drivers. The sequencer's logic is not at transistor
level in any bench, so its own power is not in the figure.

The output mirror takes `ibias` as well as the ports of the plan, because
its 0.5 uA standing currents need a fixed bias. The reset level is
vdd - 1.25 V rather than the plan's vdd - 1.15 V (doc/design_review.rst, case 3).
