Design failures
===============

Each entry is a failure met while the channel was built, with its cause and
the fix. Figures are from schematic simulations at the corner named.

Virtual ground
--------------

Loop oscillated at 28 MHz
   The first front-end transient at tt rang at about 28 MHz with 80 mV on x.
   Tian's method gave 54 dB, a crossover of 32 MHz and -7 degrees of phase
   margin. The conveyor pair (100 um by 1 um at 1 uA) put several hundred fF
   on x against only 50 uS, a pole near 12 MHz. Fix: 4 uA in each conveyor
   branch, the pair cut to 60 um by 1 um, and a 200 fF MIM capacitor on the
   loop node. The margin is now 52 degrees or more at every corner with the
   40-pixel column (``vg_loop``).

Output sink in triode
   The cascode bias gave 0.74 V, which left the bottom sink device 77 mV of
   drain voltage. Fix: the bias diode went from W/L 1/4 to 0.42/4, raising
   the bias to 0.85 V and the drain to 0.16 V.

Conveyor sinks at an eighth of their current
   Mirrored from the 2 um by 2 um bias diode, the 1 um by 8 um sinks carried
   about 0.13 uA. Fix: the sinks take their gate from a diode of their own
   length.

Current memory
--------------

Overrange clamp leaked into m
   A 190 nA error in the CDS current at tt was traced to the clamp, which
   conducted 236 nA with m at 0.58 V in the read phase. Its replica stack set
   the clamp level near 0.5 V, inside m's working range. Fix: a wide
   nfet_01v8_lvt diode sets the level near 0.3 V and the clamp device is a
   quarter of its replica. The leakage is now 1.3 to 5.4 nA at 0.58 V over
   the corners.

Output mirror and latch
-----------------------

Read switch did not conduct near 1.1 V
   m sits near 1.1 V at full scale, where an nfet switch with its gate at
   vdd has almost no overdrive after body effect, and none at 1.62 V. Fix: a
   transmission gate with its own inverter.

SR latch biased the decision by its own state
   Loading the StrongARM's outputs with NAND inputs made the decision favour
   the previous q by more than 3 mV. Fix: inverters after the StrongARM and a
   NOR latch.

Threshold copy raised after the reset node reaches a rail (open)
   In the mismatch bench at tt the latch read dark with iref 60 nA under the
   pixel's own difference, and 0.8 uA to 1.2 uA of iref moved r by only
   40 mV in slots 12 and 13. After a decision, r integrates up to the rail,
   the threshold copy's stacks leave saturation, and their channel charge
   kicks the threshold mirror's gate node, which holds about 12 pF and takes
   about 1 us to recover. The copy into r then gives about 1.5 uA at 1 uA of
   iref. The same error makes the ``function`` bench read a 0.7 uA row as
   bright at ff_cold. A clamp on r, or r held at vrr outside slots 12 to 14,
   is the fix; neither is built yet.

Pixel
-----

Readout threshold mismatch did not cancel at ss_cold
   With the readout at 0.42 um by 0.3 um and the reset level at vdd - 1.15 V,
   the readout's slope at ss_cold rose from 9.4 uA/V near reset to 11 uA/V at
   threshold light. With 16 mV of threshold sigma on a 0.13 um2 gate, that is
   about 14 nA of CDS error. Fix: 0.84 um by 0.6 um (8 mV sigma) and the
   reset level at vdd - 1.25 V, where the slope changes by under 0.4 uA/V.

Tools
-----

Simulator gm above the terminal current's slope
   The simulator's own gm was 2 % to 5 % above the finite-difference slope of
   the terminal current in strong inversion, because it leaves out the series
   resistance. Fix: the gm/ID tables take gm and gds from finite differences
   of the terminal current.

Density look-up in the leakage region
   For pfet_01v8 at L = 0.15 um the table look-up found a crossing below
   0.1 nA per square, where gm/ID rises again. Fix: the search runs down from
   strong inversion and ignores that region.

Package upgrade in CI
   A plain ``apt-get install -y`` upgraded packages that were already on the
   machine and removed one that no longer had a candidate. Fix: CI installs
   with ``--no-upgrade``.

Benches
-------

Sequencer idle in the bench
   Every sequencer output stayed low in the first function run. Two causes
   were found. A deck that defines more than one d_cosim model, even one
   never instantiated, leaves the sequencer idle, so each frame length now
   has its own include file. And the sequencer's flops take the held reset
   only on a clock edge, so a clock that starts at the first slot leaves them
   unknown. The bench clock now runs four slots before the first one.

Sequencer gone after reset
   Icarus under d_cosim does not start again after ``reset``, so a nominal
   pass followed by a mismatch pass ran its second pass with no phases. d_cosim
   also forces trtol to 1. Fix: the one-row benches replay the sequencer's
   edges recorded from the same RTL (``tools/phases.py``) through the same kit
   buffers; the function bench keeps the live sequencer.

Maximum step set by the print step
   ngspice caps the step at the print step, so ``tran 0.1n`` cost about 10,000
   timepoints a microsecond and a mismatch run about 40 s. Fix: a 1 ns print
   step and a 1 ns maximum step. The mismatch bench's CDS current moved by
   under 1 nA, and a run takes about 11 s.

Exposure during the previous read
   The first linearity run gave 11.4 %. With one row read over and over, each
   exposure started in slot 9.5, during the previous cycle's reset read, so
   the reset level was measured while pd was falling. Fix: exposures sit in
   slots 15 and 0, between one read and the next sample. Linearity at tt is
   now 2.85 %.

Convergence lost where pd crosses ground
   ngspice stopped with a timestep too small on a pd node once light took it
   below ground, where the nfet reset device starts to clamp it. The same
   happened to rows that were selected before their first reset. Fix: every
   sequenced pd starts at the reset level, and the saturated row of the
   function bench stops near 0.15 V with no light after its exposure.

Start-up ramp stalls
   The startup bench did not finish in 10 minutes. Up to 7.5 us it ran in
   1.5 s, then took 15 ms a timepoint at steps near 0.3 ns. The bench's bias
   sources followed vdd - 1.25 V below zero, so the 30 line-load pixels, held
   in reset, had their pd driven below ground and crossed it during the ramp.
   Fix: the bias sources stop at 0 V, as a real source does. The 12 us run
   now takes about 5 s.

Control-language traps
   In ngspice's control language, ``>`` redirects output to a file (a file
   named 0.9 appeared), a vector cannot index another vector, ``reset``
   clears the save list, and each analysis opens a new plot that hides the
   previous plot's vectors. The benches compare with ``gt``, keep times in
   ``set`` variables and repeat ``save`` after each ``reset``.

Power 0.4 uW over the limit
   The first power run gave 70.4 uW at tt. Fix: J from 12 uA to 10 uA, which
   still leaves the memory about 3.4 uA at full scale at tt. Power is now
   66.7 uW.

Simulator limits met by the sequencer drive
   An adc_bridge defaults to 1 ns delays (set to 10 ps). A path with capital
   letters in d_cosim's arguments is lowercased and fails to load while the
   run goes on. Maximum steps of 20 ps or less stop at a kit cell's PWL
   corner with a timestep too small. Icarus 13's ``$isunknown`` returns 1
   for a known concatenation, so the self-check tests for X with an XOR
   reduction.

