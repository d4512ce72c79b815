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
     - Input offset through the reset node's transimpedance. r is about
       18 fF and integrates for 31 ns, so 1 mV is about 0.6 nA.
     - 3.95 mV from the latch block deck, 20 seeds at tt, so 2.3 nA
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
limit and the systematic line is already over its 15 nA.

Measured
--------

The ``mc`` bench of ``make test`` (``signoff run``, 40 fixed-seed samples,
schematic) gave an offset sigma of 22.7 nA at tt, 16.0 nA at ss_hot,
28.4 nA at ss_cold and 39.1 nA at ff_cold. That is above both the hand
estimate and the 20 nA of the specification, so some term is larger than
its estimate; the run does not say which. The per-block mismatch runs that
would split it (virtual-ground offset and copy, memory injection) are not
built yet. The decisions of the same runs are all wrong because of the
threshold-copy error described in doc/failures.rst, so they say nothing
about the budget yet.

Readout mobility form
---------------------

The technique's pixel equations assume a triode readout with mobility
degraded as mu0 / (1 + U0 (Vsg - |Vt|) + U1 (Vsg - |Vt|)^2) (Linear Current
Mode Imager with Low Fix Pattern Noise, section 3.2, equation 4). We fitted
it afresh for the readout device (pfet_01v8, 0.84 um by 0.6 um) from ngspice
sweeps at a drain-source voltage of 0.14 V (``python3 tools/u0u1_fit.py``,
schematic, single device).

.. list-table::
   :header-rows: 1

   * - Corner and range
     - beta (uA/V2)
     - abs(Vt) (V)
     - U0 (1/V)
     - U1 (1/V2)
     - rms error
   * - tt, abs(Vt) + 0.1 V to 1.6 V
     - 55.1
     - 0.877
     - -1.08
     - 0.877
     - 0.80 %
   * - ss_cold, same range
     - 59.4
     - 0.980
     - -1.22
     - 1.12
     - 0.66 %
   * - ff_cold, same range
     - 69.9
     - 0.952
     - -1.14
     - 1.03
     - 0.71 %
   * - tt, 1.2 V to 1.5 V (the working range)
     - 81.5
     - 0.912
     - -0.294
     - 0.304
     - 0.009 %

U0 comes out negative at every corner, unlike the paper's 0.245 1/V. Near
threshold the kit's model rises faster than the square-law triode form, and
the fit pays for it with a negative U0 and a larger U1. Over the range where
the readout works (Vsg of 1.25 V at reset to about 1.45 V at full scale) the
form fits to 0.01 %, so the model uses the working-range fit.

.. image:: img/u0u1_fit.png

Estimates outside the simulated budget
--------------------------------------

Gain-factor mismatch of the readout does not cancel in CDS. With a typical
A_beta of about 1 % um for a thin-oxide pfet, the 0.5 um2 readout has about
1.4 %, or 14 nA at the threshold. The kit cannot simulate it, so no row sees
it. It is the largest single term of the real budget, and the readout's
area is where it would be bought back.

kTC noise of the memory is an estimate as well: 0.4 pF gives 100 uV rms on
the storage gate, about 5 nA rms at a gm of 50 uS. ngspice's devices are
silent in transient, so no mismatch run contains it.
