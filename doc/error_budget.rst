Error budget
============

The channel's main figure is the residual offset of the CDS output, with a
sigma of at most 20 nA (1 % of the 2 uA full scale) at 1.62 V under mismatch,
untrimmed. We split it at the 1 uA threshold among four parts that add as
squares, and carry the systematic (mean) error on a line of its own, because
it does not enter the sigma but it does eat the 60 nA decision window.

The readout, virtual ground and memory figures below were computed by hand
from the kit's mismatch constants and the device sizes in spice/, or read
from the block runs named in the last column. All of them are schematic
figures. The kit models threshold mismatch only (sigma(Vt) = A/sqrt(W L) with
A = 3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8), so gain-factor
mismatch is an estimate and is listed apart.

Allocation
----------

.. list-table::
   :header-rows: 1
   :widths: 22 12 40 26

   * - Part
     - Allocation (nA)
     - Terms
     - Figure and source
   * - Charge injection
     - 3
     - Memory switch (0.84 um by 0.15 um, half-size dummy): its threshold
       mismatch of 9.5 mV leaves 0.01 fC on 0.4 pF, 25 uV, times a memory
       gm of about 50 uS. Reset and replica switches of the latch.
     - 1.3 nA by hand; latch switches inside the latch offset below
   * - Mismatch
     - 16
     - Virtual-ground offset over the readout's 0.14 V: pair 60 um2 each
       (1.07 mV) and sinks 32 um2 each through gm/ID 10 against 27 (0.31 mV),
       1.11 mV in all, a gain error of 0.8 %. Virtual-ground copy 6.4 um2 a
       device at gm/ID near 8 (8 ns). Output copy (20 ns), threshold mirror,
       standing-current pairs.
     - vg offset 7.9 nA and vg copy about 10 nA by hand; output copy 0.65 %
       (6.5 nA), threshold mirror 2.8 nA, standing pairs 3.3 nA from the
       output-mirror block deck, 20 seeds at tt
   * - Mobility nonlinearity
     - 2
     - The readout's threshold mismatch (8.2 mV on 0.5 um2) acting on the
       change of its triode slope between reset and threshold light.
     - under 0.4 uA/V of slope change from the readout sweep at tt, ss_cold
       and ff_cold, so 3.3 nA at most
   * - Latch offset
     - 6
     - Input offset through the reset node's transimpedance. r was taken
       as about 18 fF integrating for 31 ns, so 1 mV would be about 0.6 nA.
       The model bench measures r's effective capacitance on the extracted
       core from r's slope against iout: 85 fF at tt, so 1 mV is 2.7 nA.
     - 3.95 mV from the latch block deck, 20 seeds at tt, so 10.7 nA
       with the measured 85 fF (2.3 nA with the 18 fF first assumed).
       It does not enter offset_sigma, which is read at iout, but it
       does enter decide_yield
   * - Systematic (mean)
     - 15 at most
     - Injection and kickback left after the replica node, the output copy
       against the iout copy, memory droop, and m moving between the sample
       (near 0.7 V) and the read (near 1 V).
     - iout against r: -13 to -19 nA from the output-mirror block deck;
       CDS output against the readout's own difference current: -29 nA at
       tt (``signoff sim signoff/channel.toml mc --corner tt --samples 0``,
       nominal pass)

The four parts allocated add to about 17.5 nA. The estimates by hand add to
about 15 nA, inside the allocation, but the virtual-ground copy is at its
limit and the systematic line is already over its 15 nA. With r's measured
85 fF the latch's share grows to about 10.7 nA, over its 6 nA, so the
decisions carry more offset than the iout figure shows. decide_yield holds
at all six conditions on the extracted core all the same.

Measured
--------

``mc`` now runs on the extracted core, where the devices carry the
extractor's names, so it splits each sample's offset into the pixel's own
share (read at its row switch) and the core's. The full split by stage comes
from ``mc_split`` (benches/blocks/mc_split.sp), the same passes on the
schematic core. Each stage is read from device currents in the same run: the
pixel's own difference, the virtual ground's copy into m against it, the
current that the memory hands to the output diode against the copy, and iout
against that current. The four parts add to the bench's own offset_na
exactly, because each is the difference of two neighbours.

The table holds ``signoff sim benches/blocks/blocks.toml mc_split --corner C
--samples 8`` (seeds 1 to 8, schematic). Eight samples put the sigmas within
about 25 %. The systematic line is the nominal pass's CDS output against the
pixel's own difference, in nA.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Total sigma
     - Pixel
     - Virtual ground
     - Memory
     - Output mirror
     - Systematic
     - Threshold copy (nA at 1 uA)
   * - tt
     - 11.1
     - 5.9
     - 2.4
     - 4.2
     - 13.0
     - -0.2
     - 996.7
   * - ss_hot
     - 10.2
     - 3.4
     - 1.5
     - 2.6
     - 11.1
     - 3.5
     - 958.1
   * - ss_cold
     - 11.1
     - 6.9
     - 4.0
     - 3.0
     - 12.5
     - 0.3
     - 1000.0
   * - ff_cold
     - 12.8
     - 8.2
     - 3.8
     - 4.4
     - 15.2
     - 1.2
     - 1016.1

The stage sigmas do not add as squares to the total, because a stage's share
is the difference of two neighbours and neighbours correlate: the virtual
ground's input offset, for one, moves the pixel's current through x and
shows in the pixel's share. The output mirror is the largest term at every
corner. Its units (2.8 um2) give 5.4 to 6.1 nA each at ff_cold, four in the
iout path, and larger units slow the output diode past the read window
(doc/failures.rst, Larger output units). The pixel's share holds the
virtual ground's input offset acting on the readout's 0.15 V of drain
voltage, about 7 nA at tt, besides the readout stack's own 2 to 3 nA.

On the extracted core, ``mc`` in ``signoff run signoff/channel.toml`` puts
the nominal CDS output at the 1 uA level -10.2 nA (tt), -19.4 nA (ss_hot),
-18.2 nA (ss_cold) and -0.3 nA (ff_cold) under the pixel's own difference.
With the bias lines filtered and before the read path was made faster they
were -12.5 to -34.8 nA, for the reason given under Threshold range below. The same run splits each
sample into the pixel's share and the core's:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Total sigma
     - Pixel
     - Core
   * - tt
     - 13.0
     - 8.9
     - 11.2
   * - ss_hot
     - 10.1
     - 5.7
     - 9.3
   * - ss_cold
     - 13.8
     - 10.5
     - 11.7
   * - ff_cold
     - 16.2
     - 12.3
     - 13.8

These are 40 samples on the extracted core (seeds 1 to 40), in nA. At the
six 1.62 V conditions of offset_sigma_1v62 the sigma runs from 10.1 nA to
15.5 nA (ff, -20 C), and every sample decides right. The draws depend on the
extractor's device list, so each redrawn core draws anew. At ff, 1.62 V,
-20 C, 120 samples (``mc --samples 120``, extracted core) read 23.3 nA with the first readout stack (pixel 17.6 nA,
core 14.5 nA) and 17.5 nA with the present one (pixel 10.9 nA, core
15.1 nA), on the present core (doc/failures.rst, Readout gain mismatch). The extracted
core's sigmas sit above the schematic's. Eight samples put the schematic's
within about 25 %, and the rest of the difference has not been split by
stage, because the extracted devices carry no block names. The schematic
table above was run before the bias-line filters, the 0.8 pF store and the
new conveyor sinks, and has not been run again.

Threshold range
---------------

The decision rows look at a 1 uA threshold, where the chain's gain error and
its offset partly cancel. The rows systematic_low and systematic_top read the
nominal CDS output against the pixel's own difference at both ends of the
threshold range (5 mV and 0.16 V of photodiode swing), with r near balance.
That is the mean of the two decision passes of ``mc``, whose thresholds sit
60 nA either side of the pixel, because with the nominal pass's fixed 1 uA
threshold r swings far in the window and pulls od through the r cascodes
(18 nA at full scale at ss_cold on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Condition (1.62 V)
     - Bottom (nA)
     - 1 uA level (nA)
     - Top (nA)
     - Gain error (%)
   * - tt, -20 C
     - +13.9
     - -13.8
     - -41.9
     - -2.6
   * - tt, 85 C
     - +22.1
     - -13.7
     - -29.0
     - -3.5
   * - ss, -20 C
     - +16.8
     - -18.2
     - -61.4
     - -3.9
   * - ss, 85 C
     - +23.7
     - -19.4
     - -39.6
     - -4.6
   * - ff, -20 C
     - +12.1
     - -9.3
     - -30.2
     - -1.9
   * - ff, 85 C
     - +21.8
     - -7.3
     - -21.1
     - -2.7

These are the extracted core in ``signoff run signoff/channel.toml``: the
bottom and top columns are the two rows, and the 1 uA column is the nominal
pass of decide_yield's runs (sys_na, r not balanced). The gain error is the
change of the line from bottom to top over the change of the pixel's own
difference. The line misses its 15 nA at the top at every condition and at
the bottom at four of the six, and the gain error is far from 0.5 %. decide_top, the full-scale threshold at
ss_cold, reads 7 of 40. These figures come after the read path was made
faster (doc/failures.rst, Read path at 4 Mpixel/s). Before that, the same
rows read +25.0 to +40.3 nA at the bottom and -45.6 to -93.6 nA at the top,
and decide_top 0 of 40.

On the schematic the same line is +15.2 nA and -20.7 nA at ss, -20 C, and
+18.1 nA and -19.1 nA at ss, 85 C (``signoff sim signoff/channel.toml mc
--corner ss_cold --schematic --samples 0`` with swthr at both ends), a gain
error of -1.9 %. ``mc_split`` (benches/blocks/mc_split.sp, schematic, ss,
-20 C) splits it by device currents of the same run, taken in its bright
decision pass, whose threshold sits 60 nA under the pixel. The stages add to
+15.0 nA and -21.6 nA, within 1 nA of the line above:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stage
     - Bottom (nA)
     - Top (nA)
     - Kind
   * - Virtual ground's copy
     - -3.0
     - -2.7
     - offset
   * - Memory: J as m moves
     - 0.0
     - -4.1
     - gain
   * - Memory: held current
     - +0.3
     - -3.4
     - gain
   * - Memory, rest
     - -0.1
     - -4.3
     - gain
   * - Output mirror
     - +17.8
     - -6.6
     - offset and gain
   * - Pixel's own share of the balancing
     - 0.0
     - -0.5
     -

The output mirror holds the offset, because od starts each read from the
level of the steered 0.5 uA and is still falling toward a dark read in the
window, and at the top od is still rising. On the extracted core the split
at full scale at ss, 85 C (device currents of the extracted netlist) puts J
1.1 nA apart between the sample and the read and the current into od 52 nA
short of the copy's difference, because m and od are still rising in the
window. Before J's line was filtered, J rose 30.7 nA in the read there and
hid part of this lag. So both ends of the line are the read path's settling,
the same fault that holds the settling row open.

Leakage
-------

A short device that is off on a held or integrating node leaks into it, and
at ff, 1.62 V and 85 C that leakage can reach the decision. The bench
``leakage`` (benches/blocks/leakage.sp) holds a copy of each such device at
its drawn size, with its held terminal on the node's working level through a
0 V sense source, and reads each device's current into the node. The levels
are those of a pixel at threshold in the read: the storage gate at the
memory transistor's Vgs for 5.7 uA (0.634 V), m at 0.95 V, od at the output
diode's level for 1.5 uA (0.854 V), r 20 mV below vrr, rp at vrr and pd
80 mV below vrst. The figures are from ``signoff sim
benches/blocks/blocks.toml leakage --corner ff_cold --at vdd=1.62 --at
temp=85`` (schematic, nominal), and a positive current charges the node.

The effect on the decision depends on the node:

- A leak on the 0.8 pF storage gate acts from the end of the sample to the
  window (109 ns) through the memory's gm of about 86 uS, so 1 pA gives
  0.012 nA.
- A leak into od or m adds to the CDS current directly.
- A leak into r acts as the same current of signal. A leak into rp moves rp
  over the 31 ns window on rp's own 44 fF (``latch_replica`` at
  ff_hot_low), against r's effective 85 fF, so it counts 1.9 times.
- A leak on pd acts over the 10 us frame on pd's 20 fF (an AC run at the
  same corner), through the readout's 12 uA/V, so 1 pA gives 6 nA. The
  present readout stack puts 32 fF on pd, which lowers this to 3.8 nA.

.. list-table::
   :header-rows: 1
   :widths: 13 8 12 14 12 16 25

   * - Device
     - Node
     - W/L (um)
     - State
     - Leakage (pA)
     - Effect (nA)
     - Lengthen
   * - XS1 (cmem)
     - vg
     - 0.94/0.15
     - off, m at 0.95 V
     - -1.14
     - 0.013
     - no, its Vgs is -0.63 V and the rest is junction
   * - XD1 (cmem)
     - vg
     - 0.45/0.17
     - on, shorted
     - -1.86
     - 0.022
     - no
   * - XMRDN (outmirror)
     - od, m
     - 1/0.15
     - on in the read
     - -2.77
     - 0.003
     - no
   * - XMRDP (outmirror)
     - od, m
     - 1/0.35 lvt
     - on in the read
     - 1.69
     - 0.002
     - no
   * - XMSIO (outmirror)
     - od
     - 0.42/0.15
     - off in the read
     - 1.04
     - 0.001
     - no
   * - XMSR (latch)
     - r
     - 0.42/0.35 lvt
     - off in the window
     - 0.63
     - 0.001
     - no, matched by XMSP
   * - XMCL1 to XMCL4 (latch)
     - r
     - 0.42/0.8 native, four
     - clamp, 20 mV below vrr
     - 6548
     - see below
     - no
   * - XMSP (latch)
     - rp
     - 0.42/0.35 lvt
     - off in the window
     - 0.60
     - 0.001
     - no
   * - XMCP1 to XMCP4 (latch)
     - rp
     - 0.42/0.8 native, four
     - clamp, at vrr
     - 3689
     - see below
     - no
   * - XDNR1, XDNR2 (latch)
     - rp
     - 0.42/0.5, two
     - off
     - -10.8
     - 0.021
     - no
   * - XDPS1, XDPS2 (latch)
     - rp
     - 2/20, two
     - off
     - 2.50
     - 0.005
     - no
   * - XDPC (latch)
     - rp
     - 4/0.3
     - off
     - 1.97
     - 0.004
     - no
   * - XDTRIM (latch)
     - rp
     - 23/0.5
     - off
     - 6.98
     - 0.013
     - no (26 nA at 0.15 um)
   * - XM1 (pixel)
     - pd
     - 0.42/0.15
     - off in the frame
     - -0.57
     - 3.4 bright
     - no, it is junction leakage, which length does not change
   * - XM3 (pixel), 39 rows
     - col
     - 2/0.15
     - off, deselected
     - 1417 a row
     - none after CDS
     - no

None of the short devices must be lengthened. Every one on vg, m, od and rp
moves the decision by less than 0.03 nA. The XDTRIM row is the device that
once leaked 26 nA at 0.15 um long.

The low clamps are not short, but their native stacks conduct at r = vrr.
They are matched, so at threshold the two currents cancel, and the clamp on
r adds about 0.14 uS, which takes roughly 1.5 nA from a pixel 60 nA from
threshold by the end of the window. Their mismatch matters more. The
clamp at vrr reads 2.2 to 4.1 nA over seven mismatch samples (the same run with
``--samples 8``, seeds 1 to 8, of which sample 7 did not converge at its
initial point), a sigma of
0.85 nA a stack. With rp's side counted 1.9 times, that is about 1.8 nA of
decision sigma at ff, 1.62 V and 85 C, and much less at cold corners. A
longer stack would also weaken the clamp, so we leave it as it is.

Two leaks sit outside the core. The pixel's reset nfet takes 0.57 pA from
pd, mostly through its junction, and the photodiode's own junction takes
5.17 pA, which is 31 nA of dark signal toward bright at this corner. The 39
deselected row switches put 55 nA into the column line, but the virtual
ground holds the line at the same level in the sample and the read, so CDS
removes it.

Noise
-----

The budget above holds mismatch and systematic terms only. The sampled noise
at the decision is an estimate from .noise in the sampling and reading
states, combined with the CDS weighting (doc/datasheet.rst, Noise). It is
19.8 nA rms at tt and 18.2 nA at ss_hot on the extracted core (row
noise_cds of ``signoff run signoff/channel.toml``), against 20 nA. Three
changes brought it there from about 47 nA: RC filters of 500 kOhm and 2 pF
on J's gate line and on the virtual ground's pb and nbs lines, the store at
0.8 pF, and the conveyor sinks at W/L 0.5. What is left is the memory
transistor (10.9 nA on the schematic at tt), the virtual ground's sinks and
input mirror (11.0 nA together), the pixel's reset (9.0 nA, which CDS cannot
remove), and J's own units (8.4 nA). Each decision adds this noise to the
offset of its sample, so a pixel 60 nA from the threshold is decided wrong in
about one read in 800 from noise alone.
