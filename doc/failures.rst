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
