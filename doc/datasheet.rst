wadcurrentcds datasheet
=======================

wadcurrentcds reads one column of 40 pixels in the current domain and decides,
pixel by pixel, whether the correlated double-sampled (CDS) signal current is
above a threshold current. It is the thresholding path of an always-on vision
sensor that outputs a binary image for presence detection, on SKY130 at
1.8 V.

Each pixel's readout pfet works in triode with its drain held at vref by a
virtual ground, so its current is linear in the photodiode voltage. A current
memory stores the integrated current, the pixel is reset, and the difference
between the stored and the reset current is the CDS output, free of the
readout's threshold. An output mirror subtracts the threshold current copied
from iref, the net current charges a small reset node (r), and a StrongARM
latch decides its sign on the strobe. Full scale is 2 uA of CDS output. A
SystemVerilog sequencer makes every phase from one clock at 16 times the
pixel rate.

Pins
----

The pins are those of the column (spice/column.spice). The benches wire out
rows 0 to 9, and rows 10 to 39 are held off as line load.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - pd0 to pd9
     - analog
     - photodiode nodes of the wired-out rows, where the bench's photocurrent
       enters
   * - sel_n0 to sel_n9
     - digital in
     - row select, active low, from the sequencer through kit buffers
   * - rst0 to rst9
     - digital in
     - pixel reset, active high
   * - colsel_n
     - digital in
     - column switch, active low
   * - smp, smp_n
     - digital in
     - memory sample and its complement for the dummy switches
   * - rd
     - digital in
     - connects the memory node m to the output diode
   * - rrst
     - digital in
     - holds r and its replica at vrr
   * - strobe
     - digital in
     - latch evaluation
   * - q
     - digital out
     - decision, high for a pixel brighter than the threshold, held by an SR
       latch until the next strobe
   * - iout
     - analog out
     - test copy of the CDS output, sunk from a node held at vdd - 0.55 V
   * - vref
     - bias
     - virtual-ground level, vdd - 0.15 V through 1 kOhm, as the benches
       drive it. The model's parameters hold for this source.
   * - vrst
     - bias
     - pixel reset level, vdd - 1.25 V
   * - vrr
     - bias
     - reset-node level, vdd - 0.55 V
   * - ibias
     - bias
     - 1 uA into the channel's bias diode
   * - iref
     - bias
     - threshold reference, 1 uA nominal, 0.06 to 2 uA in use
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, and ground

The sequencer (rtl/phase_seq.sv) has a clock input, an asynchronous active-low
reset (rst_n, released in step with the clock), and the digital inputs above
for 40 rows. A pixel takes 16 slots:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Slots
     - Phase
   * - 0 to 15
     - row and column selected; the next row takes over on the edge that
       starts slot 0
   * - 0 to 5
     - smp: the memory samples the integrated current (also held while
       rst_n is low)
   * - 6, 7
     - pixel reset
   * - 7 to 15
     - rd: the memory's difference flows into the output diode
   * - 0 to 12
     - rrst: r and its replica held at vrr
   * - 15
     - strobe, and q is latched

The rows hand over without a gap because a column with no pixel on it lets
the virtual ground fall to its standing current, and the memory would then
spend the first slots of its sample recovering from the column's return.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typical
     - Max
   * - Supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - Pixel rate (Mpixel/s)
     -
     - 4
     -
   * - Clock (MHz)
     -
     - 64
     -
   * - Threshold iref (uA)
     - 0.06
     - 1
     - 2
   * - Power-up wait, rst_n low after vdd is up (us)
     - 6
     -
     -

The simulation corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold
(1.62 V, -20 C) and ff_cold (1.98 V, -20 C), with high resistors and
capacitors on the slow corners and low ones on the fast corner. The decision
row also runs at 1.62 V at both ends of the temperature range on tt, ss and
ff, which includes fast and hot at low supply.

The bias lines of J and of the virtual ground are filtered with a 1 us time
constant, so rst_n must stay low for 6 us after the supply has reached its
level. In reset the sequencer keeps smp asserted, so the memory samples and
its bias source stays saturated while the lines settle. The startup bench
releases reset 6 us after a 10 us ramp, and its first read is within 12.9 nA
of a read 1.75 us later at every corner (row startup_read). At the end of
the ramp itself the lines still sit 8 to 10 mV (J's line and pb) and 40 mV
(nbs) from their diodes at tt (schematic probe of the same bench), and they
settle with a time constant of about 1.4 us.

The threshold range of 0.06 to 2 uA is the design range. The channel does not
yet meet its systematic limits away from 1 uA (see Results).

Results
-------

Each row of the specification with its limit, its worst value and the corner
of that value. The source says where the figure comes from: the extracted
core (the drawn virtual ground, memory, output mirror and latch as Magic
extracts them with capacitance, with schematic pixels and column switch),
the schematic, the model, or the logic and flow tools. Every transistor
figure is from ``signoff run signoff/channel.toml`` in the clean-clone CI
run of this revision, with mismatch seeds 1 to 40 where the row has
samples. The logic rows come from the ``logic`` bench (tools/logic_bench.py)
and the flow rows from ``flow`` (flow/run.sh) in the same run. The flow's
fast Liberty is the kit's fastest view, 30 mV short of 1.98 V, and its slow
view (100 C) lies beyond the channel's slow end.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 20 18

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - function_typical: right decisions of 8 reads, whole column
     - at least 8
     - 8
     - tt
     - extracted core
   * - function: the same at every corner
     - at least 8
     - 8
     - every corner
     - extracted core
   * - offset_sigma: CDS offset sigma, 40 samples
     - at most 20 nA
     - 16.2 nA
     - ff_cold (13.0 tt, 10.1 ss_hot, 13.8 ss_cold)
     - extracted core
   * - offset_sigma_1v62: the same at the six 1.62 V conditions
     - at most 20 nA
     - 15.5 nA
     - ff, -20 C
     - extracted core
   * - decide_yield: right at 60 nA either side, 40 samples
     - at least 0.95
     - 1
     - all six 1.62 V conditions
     - extracted core
   * - settling: error at the strobe, 4 Mpixel/s
     - at most 20 nA
     - 19.6 nA
     - ss_hot
     - extracted core
   * - linearity: deviation from a line over the swing
     - at most 4 %
     - 3.37 %
     - ss_cold (0.92 to 3.37 over the corners)
     - extracted core
   * - vg_phase_margin: virtual-ground loop with the column
     - at least 45 deg
     - 57.9 deg
     - ff_cold
     - schematic vg and memory with the extracted wiring of x and m
   * - power: full scale, 4 Mpixel/s, the column with its switch drivers
       and bias sources, without the sequencer's logic, whose power is not
       measured
     - at most 70 uW
     - 67.8 uW
     - tt
     - extracted core
   * - startup: x against vref 2 us after the ramp
     - at most 10 mV
     - 0.84 mV
     - ss_cold
     - extracted core
   * - model_agreement: model against transistors on the CDS transfer
     - at most 2 %
     - 0.41 %
     - tt
     - model and extracted core
   * - logic_bench: failures of the bench around the model
     - 0
     - 0
     - none (logic)
     - RTL and model in Icarus
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - none (logic)
     - RTL and model in Icarus
   * - flow_violations: routing DRC and antenna
     - 0
     - 0
     - none (flow)
     - OpenROAD, sky130hd
   * - flow_slack_slow: worst setup or hold, 5 % derate, 12.5 ns
     - at least 0 ns
     - 0.781 ns (hold)
     - ss, 1.60 V, 100 C Liberty
     - OpenROAD, sky130hd
   * - flow_slack_fast: the same at the fast corner
     - at least 0 ns
     - 0.180 ns (hold)
     - ff, 1.95 V, -40 C Liberty
     - OpenROAD, sky130hd
   * - offset_sigma_stretch (stretch)
     - at most 10 nA
     - 16.2 nA, missed
     - ff_cold
     - extracted core
   * - settling_8mps (stretch)
     - at most 20 nA
     - 346 nA, missed
     - ss_hot
     - extracted core

The project adds rows of its own, in the same run:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 20 18

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - noise_cds: sampled noise at the decision, rms, estimate from .noise
     - at most 20 nA
     - 19.5 nA
     - tt (18.1 ss_hot)
     - extracted core
   * - systematic_low: line at the bottom of the threshold range
     - within 15 nA
     - +23.7 nA, not met
     - ss, 85 C, 1.62 V
     - extracted core
   * - systematic_top: line at full scale
     - within 15 nA
     - -61.4 nA, not met
     - ss, -20 C, 1.62 V
     - extracted core
   * - decide_top: right at 60 nA either side of a full-scale threshold
     - at least 0.95
     - 0.175, not met
     - ss_cold
     - extracted core
   * - startup_read: first read after the power-up wait
     - within 20 nA
     - 12.9 nA
     - ss_cold
     - extracted core

The threshold range is not met. The chain reads 12 to 24 nA high at the
bottom of the range and 21 to 61 nA low at full scale at 1.62 V, a gain
error of -1.9 to -4.6 %, and the decisions at a full-scale threshold fail
at ss_cold (7 of 40 right). The split (doc/error_budget.rst, Threshold
range) puts both ends in the read path, whose m and od are still moving in
the window, so a threshold far from 1 uA should not be used yet.

The settling row is met on the extracted core. At ss_hot the full-scale read
is 19.6 nA short of its final value and the dark read after it 17.2 nA high.
It was 64.9 nA and 41.1 nA before the slot table gave the read one more slot,
J's cascode was halved and the core was drawn again with less wiring on od
and m (doc/failures.rst, Read path at 4 Mpixel/s).

The offset figures are sigmas of the CDS output at iout, at the threshold
level of light, over 40 fixed-seed mismatch samples. The nominal passes of the
same runs put the CDS output 0.3 nA (ff_cold), 10.2 nA (tt), 19.4 nA (ss_hot)
and 18.2 nA (ss_cold) under the pixel's own difference. The mismatch run at
ff_cold itself (1.98 V) also reads the two decisions, although decide_yield
is judged at 1.62 V only, and all 40 samples decide right there.

Model figures
-------------

The real-number model (model/channel_model.sv) takes the pixel's triode
equation with U0 and U1, the chain gain from the pixel's difference current
to iout, the memory's injection offset, the threshold copy and the latch
offset referred through r from block simulations of the extracted core at
the same corner, made by the ``model`` bench (tools/model_bench.py).

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Parameter
     - tt
     - From
   * - beta
     - 74.68 uA/V2
     - readout triode fit, pixel with x held at the virtual ground's level
   * - vt
     - 937.5 mV
     - the same fit
   * - u0, u1
     - -0.353 /V, 0.531 /V2
     - the same fit, rms error 0.016 %
   * - vref
     - 1645.9 mV
     - x as the virtual ground holds it in the chain run
   * - copy_gain
     - 0.9930
     - chain from the pixel's difference to iout, read level stepped 0 to 2 uA
   * - i_inj
     - -3.06 nA
     - the same line at zero difference
   * - th_gain
     - 0.9974
     - decision flip points at iref 0.5 and 1.5 uA
   * - c_r
     - 80.4 fF
     - r's slope against iout near the flip
   * - v_latch
     - 1.26 mV
     - flip-point intercept times t_int / c_r

With these parameters the model's CDS transfer is within 8.1 nA of the
transistor column's on the linearity bench's eight light levels (0.41 % of
full scale, at the brightest level, 2322.2 nA against 2314.1 nA). Below full
scale it is within 7 nA. These figures hold with vref driven at
vdd - 0.15 V through 1 kOhm, as the bench drives it. The frame figures at tt
are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - tt
     - Frame
   * - Frame FPN
     - 0.074 % (1.5 nA)
     - uniform, every pixel at the threshold level of light
   * - Linearity
     - 1.60 %
     - ramp from dark to full scale over 1,600 pixels
   * - Gain
     - 11.69 uA/V
     - the same ramp

The parameters are in model/params_tt.txt, and the ``model`` bench of
``signoff run`` prints the same frame figures at tt. Frame FPN is the sigma of the CDS output over a uniform frame at the
threshold level of light, in % of full scale. The frame's pixels carry random
readout thresholds with the kit's sigma for the readout stack (3.09 mV) and
nothing else, because the model's chain is one column's and has no mismatch
of its own. Linearity is the largest deviation from a straight line over a
ramp of light from dark to full scale across the 1,600 pixels. These are
model figures, from ``make model-frames`` with the parameters at tt
(model/params_tt.txt).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so the sampled noise at the decision is an estimate from .noise
(benches/noise.sp with tools/noise_cds.py, row noise_cds). The bench holds
the whole column in DC states. In the sampling state (smp and rrst high, rd
low, the pixel selected at threshold light and out of reset) it takes the
tracked noise of the storage gate from 1 kHz to 100 GHz. In the reading
state (rd high, the gate held at its sampled level, the pixel at its reset
level, r's reset switch open) it takes the noise current into r, which is
r's copy less the threshold copy. The held gate noise reaches the decision
through the memory's gm and the output mirror (83.9 uS at tt), and the read
current is averaged over the window of slots 13 and 14, a weight of
sinc(pi f Tw) with Tw = 31.25 ns.

Each noise generator is taken in both states and combined per
frequency as a_s^2 + a_r^2 - 2 a_s a_r cos(2 pi f T), where a_s and a_r are
its two amplitudes at the decision and T = 125 ns (8 slots) runs from the
end of the sample to the centre of the window. The estimate assumes that the
two transfers are in phase and of the same sign, because the output is the
stored value less the live one. Noise well below 1.3 MHz therefore cancels,
and noise near 4 MHz adds with twice its power. A generator that reaches
only one state, such as the threshold mirror and the iref generator, adds
plainly. The pixel's reset noise does not cancel, because the integrated and
the reset sample come from different resets. It is added once through each
state's transfer from pd, with kT/C taken from .noise of pd while the pixel
is held in reset (455 uV at tt, 20.0 fF). In this bench ibias and iref come
from kit mirrors, so the bias generators' noise is part of the figure.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part (nA rms, each alone)
     - tt
     - ss_hot
   * - Sampled noise at the decision, extracted core
     - 19.5
     - 18.1
   * - Sampled noise at the decision, schematic
     - 20.9
     - 19.5
   * - Memory transistor, cascode, switch and clamp
     - 11.3
     - 10.8
   * - Virtual ground's conveyor sinks and input mirror
     - 11.0
     - 10.6
   * - Pixel reset
     - 9.0
     - 7.3
   * - J's units and cascode
     - 8.4
     - 7.8
   * - Virtual ground's standing source
     - 4.8
     - 4.4
   * - Pixel readout
     - 3.0
     - 3.0
   * - J's line
     - 2.5
     - 2.1
   * - Memory's cascode bias lines
     - 2.5
     - 2.1
   * - Output mirror
     - 2.1
     - 2.1
   * - Virtual ground's bias lines
     - 2.1
     - 1.7
   * - Threshold mirror
     - 1.9
     - 2.0
   * - Bias generators
     - 1.2
     - 1.0

The extracted figures are the noise_cds row of ``signoff run
signoff/channel.toml``, and the schematic ones and the parts come from
``signoff sim signoff/channel.toml noise --corner tt --schematic`` and
``--corner ss_hot --schematic``. The parts add in power. They were read
before vcp's bypass, the larger readout stack and the longer interval of the
present slot table, which together took the extracted figure at tt from
19.8 to 19.5 nA, and were not read again. The largest single
devices at tt are the memory transistor (10.9 nA, its thermal noise and the
flicker noise that the interval between sample and read leaves) and the
conveyor sink XNA (6.5 nA), whose noise current flows through the conveyor
into x and so into the copy one to one. Without the cross term the same
generators would give 25.6 nA at tt, so CDS removes about 42 % of the power.
Of the storage gate's noise in the sample, 0.54 % of the power lies above
1 GHz at tt (0.14 % at ss_hot).

The figure leaves out the photocurrent's own shot noise, which belongs to
the signal (about 85 electrons at threshold light, some 11 nA by hand), the
kT/C of r and its replica when rrst opens and the latch's own noise, which
act as a voltage at the comparator (below 1 nA by hand for about 45 fF on r),
and any noise folded by the switching, which .noise cannot see. The phase
drivers are 1 kOhm resistors in the bench.

Curves
------

The curves are made by ``make datasheet-plots`` (tools/datasheet_plots.py)
from the runs named in each caption.

.. figure:: img/datasheet_transfer.png

   CDS transfer at the four corners, extracted core (``signoff sim
   signoff/channel.toml linearity --corner tt,ss_hot,ss_cold,ff_cold``).

.. figure:: img/datasheet_linearity.png

   Deviation of each light level from the least-squares line, in % of full
   scale, from the same runs.

.. figure:: img/datasheet_offset.png

   CDS offset of the 40 mismatch samples at ff_cold, the worst corner of
   offset_sigma, extracted core (``signoff sim signoff/channel.toml mc
   --corner ff_cold --samples 40``, sigma 17.78 nA, mean -2.62 nA).

.. figure:: img/datasheet_settle.png

   iout at ss_hot over a dark, a full-scale and a dark read, extracted core
   (``signoff sim signoff/channel.toml settle --corner ss_hot``). The strobe
   instants are marked, and switching spikes are clipped.

.. figure:: img/datasheet_fpn.png

   CDS output of every pixel of the uniform frame less the frame's mean,
   model at tt (``make model-frames``).
