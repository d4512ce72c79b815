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
| offset_sigma (CDS offset sigma, 40 samples) | at most 20 nA | 16.2 nA | ff_cold | met (13.0 tt, 10.1 ss_hot, 13.8 ss_cold) | extracted core |
| offset_sigma_1v62 (the same at the six 1.62 V conditions) | at most 20 nA | 15.5 nA | ff, -20 C | met | extracted core |
| decide_yield (right at 60 nA either side, 1.62 V) | at least 0.95 | 1 | all six | met | extracted core |
| settling (4 Mpixel/s) | at most 20 nA | 19.6 nA | ss_hot | met (19.6 nA at full scale, 17.2 nA for the dark read after it) | extracted core |
| linearity | at most 4 % | 3.37 % | ss_cold | met | extracted core |
| vg_phase_margin | at least 45 deg | 57.9 deg | ff_cold | met | schematic vg and cmem, extracted wiring |
| power (full scale, 4 Mpixel/s, the column with its switch drivers and bias sources, without the sequencer's logic, whose power is not measured) | at most 70 uW | 67.8 uW | tt | met | extracted core |
| startup (x against vref after the ramp) | at most 10 mV | 0.84 mV | ss_cold | met | extracted core |
| model_agreement (model against transistors on the CDS transfer) | at most 2 % | 0.41 % | tt | met | model and extracted core |
| logic_bench (failures around the model) | 0 | 0 | | met | Icarus |
| logic_reset (unknown outputs after reset) | 0 | 0 | | met | Icarus |
| flow_violations | 0 | 0 | | met | OpenROAD |
| flow_slack_slow, flow_slack_fast (5 % derate, 12.5 ns clock) | at least 0 ns | 0.781 ns, 0.180 ns | slow, fast | met | OpenROAD |
| offset_sigma_stretch (stretch) | at most 10 nA | 16.2 nA | ff_cold | missed | extracted core |
| settling_8mps (stretch) | at most 20 nA | 346 nA | ss_hot | missed | extracted core |

The project adds rows of its own to the same configuration:

| Row | Limit | Worst value | Where | Status | Source |
|---|---|---|---|---|---|
| noise_cds (sampled noise at the decision, rms, estimate from .noise) | at most 20 nA | 19.5 nA | tt (18.1 ss_hot) | met | extracted core |
| systematic_low (line at the bottom of the threshold range, r balanced) | within 15 nA | +23.7 nA | ss, 85 C, 1.62 V | pending | extracted core |
| systematic_top (line at full scale, r balanced) | within 15 nA | -61.4 nA | ss, -20 C, 1.62 V | pending | extracted core |
| decide_top (decisions at a full-scale threshold, 40 samples) | at least 0.95 | 0.175 | ss_cold | pending | extracted core |
| startup_read (first read after the 6 us power-up wait) | within 20 nA | 12.9 nA | ss_cold | met | extracted core |

At the six 1.62 V conditions the nominal passes of the mismatch run put the
CDS output 7 to 19 nA under the pixel's own difference at the 1 uA level.
Away from 1 uA the line reads 12 to 24 nA high at the bottom of the threshold
range and 21 to 61 nA low at full scale, a gain error of -1.9 to -4.6 %
(doc/error_budget.rst, Threshold range), so a threshold far from 1 uA should
not be used yet.

The bias lines of J and of the virtual ground carry RC filters of 500 kOhm
and 2 pF (res_high_po and cap_mim_m3_1), and the store is 0.8 pF, which took
the sampled noise at the decision from about 47 nA to 19.8 nA. vcp, the gate
line of J's cascode, carries about 1 pF of MOS bypass (19.5 nA now). The filters
settle in a few microseconds, so rst_n must stay low for 6 us after power-up.
In reset the sequencer holds smp asserted, so the memory samples and its
bias source is saturated while the lines settle. The noise bench
(benches/noise.sp) runs .noise in the sampling and the reading state, with
kit mirrors for ibias and iref, and tools/noise_cds.py combines the two
spectra with the CDS weighting and adds the pixel's reset noise.

The drawn core (`signoff run signoff/core.toml`) is 190 um by 263 um
(50,158 um2). It has no DRC error in KLayout's deck or in Magic's rules, LVS
matches, and its planted layout fault
(`tests/faults/layout_iout_unit.patch`, one iout unit's drain on r) is
caught by LVS. Its own row, `core_read` (four pixels at 60 nA either side of
a 1 uA threshold, with a real column), reads 4 of 4 at all three corners on
the extracted core. The planted circuit fault (`tests/faults/memory_switch_phase.patch`)
fails `function_typical`. Two more faults guard the model and the logic. The
memory's storage capacitor drawn at four times its area
(`tests/faults/storage_mim_fourfold.patch`) leaves the memory short of
settling in its sample slots, which the model's constant injection offset
cannot follow, and fails `model_agreement` (7.3 %). smp decoded in slot 15 as
well, so that it closes while rd is still on
(`tests/faults/logic_smp_rd_overlap.patch`), fails `logic_bench`.

The extracted core first read 18 to 59 nA low and decided every +60 nA pixel
of `core_read` dark. Splitting the read by device currents of the extracted
netlist found the latch's own wiring, m coupled to the held gate, the output
diode starting from the sample level and a replica node lighter than r, and
each was mended (doc/design_review.rst, cases D1 to D5). The later review of
the extracted channel (cases E1 and E3 to E6) gave the noise bench and its
filters, the latch replica's trim at 0.5 um (its leakage, and that of every
short device on a held node, is listed in doc/error_budget.rst, Leakage), the
1.62 V offset row and the rows over the threshold range. The read path was
then made faster (case E2): one row is always selected and the freed slot
goes to the read, J's cascode is half as wide, and the core was drawn again
with less wiring on od and m and r kept clear of od. That met the settling
row and core_read. The threshold range stays open, because m and od are
still moving in the read window. A 120-sample mismatch run at ff, 1.62 V,
-20 C then found the readout stack's gain mismatch larger than expected, so
the stack has 1.8 times its gate area (17.5 nA against 23.3 nA). The mismatch split by stage is in `doc/error_budget.rst`, and the
design failures met on the way, with every attempt at the open rows, are in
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

On this machine (8 cores) `.ci/run` took 1166 s on a clean clone: 2 s for
packages, 1 s for the tool check, 9 s for the Python venv and 1154 s for
`make test`. Of that, the channel's rows took 997 s (most of it the 440
mismatch runs of `mc` on the extracted core, besides the model bench and the
OpenROAD flow), its three planted faults 96 s, and the core's configuration
about 35 s. A later clean-clone run of aa29c18 on the same machine, with
the same figures, took 3699 s (3285 s for the channel's rows), so allow up to an hour.
On a 2-core machine expect about four times the signoff part.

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
