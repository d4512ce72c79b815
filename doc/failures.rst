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

Sink and copy larger, conveyor sinks left bare
   With N1 and N2 at 4 um by 6.4 um and vcn raised about 0.2 V, the CDS
   error read -8 to -10 nA, because lpa moves with the copy's current and
   moved NA's current with it. Fix: cascodes on NA and NB from vcn.

Compensation capacitor kept
   With the 200 fF on lpb and the larger sink gates, the loop crossed over
   at only 7.8 to 10 MHz, too slow for the sample. Fix: the capacitor went,
   and the sink gates carry the compensation (59 to 62 degrees, 11 to
   16 MHz, ``vg_loop``).

Cascode bias diodes too long or cascodes too long
   C1 and C2 at 2 um left N1 5 mV of margin and -6.8 nA of copy error at
   ff_hot_low, and the vcn diode at 16 um left C2 24 mV at ss_hot. Fix: C1
   and C2 at 1 um, the vcn diode at 14 um.

Conveyor sinks at W/L 0.25
   The conveyor sinks carry 4 uA at W/L 2, and XNA's noise reaches the copy
   one to one (9.6 nA of the sampled noise at tt). At 2 um by 16 um XNA's
   saturation voltage was 0.44 V against 0.36 V of drain at ss_cold, and x
   sat 2.8 mV off vref. Fix: 4 um by 8 um (W/L 0.5, bias diode 1 um by
   8 um). XNA sits at the triode edge under its cascode at ss_cold (0.20 V
   against 0.22 V), x is 2.0 mV off (1.4 mV at W/L 2), XNA gives 6.5 nA
   of noise and the loop keeps 58 to 60 degrees.

Current memory
--------------

Overrange clamp leaked into m
   A 190 nA error in the CDS current at tt was traced to the clamp, which
   conducted 236 nA with m at 0.58 V in the read phase. Its replica stack set
   the clamp level near 0.5 V, inside m's working range. Fix: a wide
   nfet_01v8_lvt diode sets the level near 0.3 V and the clamp device is a
   quarter of its replica. The leakage is now 1.3 to 5.4 nA at 0.58 V over
   the corners.

J units too large for the bias line
   J units of 8 um by 3 um put about 1.7 pF on pb, which had not settled two
   cycles after the bench's start. J moved 16 nA between sample and read in
   settle's cycle 2 (24.2 nA). Fix: 4 um by 1.5 um units. A 24 um J cascode
   with a 0.55 um vcp diode still lost 31 nA at full scale at ss_hot. Fix:
   32 um, and 0.7 um for the diode (-15.8 nA, open).

Memory cascode bias too low
   The vcn diode XB8 at 12 um left XMC 15 mV of margin at ss_hot, and
   changing XB2 without XB7 left the vcn current off and M1 55 mV. Fix: XB8
   at 7 um, and XB2, XB7, XK1 and J of one unit.

Filtered lines started from a floating m
   With the bias lines filtered (1 us), ``mc`` read a systematic error of
   -51.7 nA at ss_cold (schematic, 1 uA level), nearly all of it J, 54 nA
   lower in the read than at the end of the sample. The benches start from
   the sequencer's reset levels, where smp was low, m sat at the rail and
   J was in triode. When the cycles began, J's gate charge came from the
   2 pF on its line, which then recovered over microseconds through the
   row of reads. Fix: the sequencer holds smp asserted in reset, so the
   memory samples and J is saturated in the operating point, as it is in a
   powered-up channel held in reset. The error is -4.9 nA.

Storage at 1.15 pF
   A 24 um by 24 um store brought the noise to 19.6 nA at tt (schematic),
   but the memory no longer settled in its five slots. ``settle`` read
   55.1 nA at ss_hot (23.4 nA with 0.8 pF, schematic) and the top of the
   threshold range -55.6 nA at ss, 85 C, 1.62 V. Fix: the store stays at
   20 um by 20 um (0.8 pF).

Degenerated memory transistor
   11.5 kOhm of res_high_po under XM1, with the store back at 0.4 pF, cut the
   memory's noise and gave 18.7 nA at tt and 17.0 nA at ss_hot (schematic).
   At ss_cold the held gate rose by the 90 mV drop, the sample switch lost
   its overdrive with its gate at 1.62 V, and the sample did not settle at
   the bottom of the threshold range (-226 nA at ss, -20 C, 1.62 V). A vcn
   diode at 12 um did not help (-303 nA). Reverted.

Noise through J's narrower cascode
   With J's cascode at 16 um, noise_cds at tt rose from 19.87 to 20.18 nA
   (``signoff run signoff/channel.toml``, extracted core). The noise post's
   device list put 2.9 nA on XB6, the nfet that biases vcp, and its noise
   and XB5's reach J near 4 MHz, where CDS doubles them. Fix: about 1 pF of
   MOS gate on vcp (XB9 and XB10). On the schematic noise_cds at tt moved
   from 21.77 to 21.28 nA, and on the extracted core with the larger
   readout stack it reads 19.45 nA.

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

Threshold copy raised after the reset node reaches a rail
   In the mismatch bench at tt the latch read dark with iref 60 nA under the
   pixel's own difference, and 0.8 uA to 1.2 uA of iref moved r by only
   40 mV in slots 12 and 13. After a decision, r integrates up to the rail,
   the threshold copy's stacks leave saturation, and their channel charge
   kicks the threshold mirror's gate node, which holds about 12 pF and takes
   about 1 us to recover. The copy into r then gives about 1.5 uA at 1 uA of
   iref. The same error makes the ``function`` bench read a 0.7 uA row as
   bright at ff_cold. Fix: rrst in slots 15 and 0 to 11 and while rst_n is
   low, so r is free only in the window.

Larger output units
   Units of 11.2 um2 (2.8 um by 4 um, lvt self-cascodes) gave od a 50 ns
   time constant at tt and -280 nA at the first read. The units' gates set
   od's capacitance. Fix: none found inside m's 1.27 V ceiling, so the units
   stay at 2.8 um2 and the output mirror's mismatch stays the largest term.

Lvt self-cascodes on the output units
   With lvt cascodes of 1 um by 0.25 um, the units kept only 0.08 to 0.10 V
   of drain voltage, and each cascode added 2.4 nA of mismatch. Fix: native
   nfet_03v3_nvt cascodes gated from od, which leave 0.65 V and add 0.1 to
   0.2 nA each.

Kickback reversed a 68 mV decision
   With a low clamp on r and the replica matched within 0.5 fF, the strobe's
   kickback moved r and rp about 0.5 V and reversed a -60 nA pixel at tt. The
   first build had passed only because r carried 3.4 fF more than rp. Fix:
   20 fF MIM capacitors on r and rp.

Clamp on r gated from od
   The low clamp on r, an lvt follower with its gate on od, coupled r's swing
   in the window into od: iout fell 35 nA below the memory's current by the
   end of a threshold read at ff_cold, and settling at ss_hot read 41.5 nA.
   Fix: the clamp is a stack of four native nfets gated from vrr in the
   latch, matched on rp, and the iout standing current is steered into od
   while rd is open, so od waits at its standing level. Settling on the
   schematic is now 25.9 nA (``outmirror_settle`` at ss_hot), and 65.9 nA on
   the extracted core (``settle`` in ``signoff run``, open). An lvt
   clamp gated from vrr let r fall to 0.52 V, where the r units go into
   triode, and one native device held r at vrr and read every pixel bright.

Read window shortened to one slot
   Holding r through slot 12 halved r's swing and cut settling at ss_hot from
   41.5 to 35 nA, but at ff 1.62 V 85 C one of four mismatch samples decided
   right (0.25). Fix: reverted, the window stays at slots 12 and 13.

Pixel
-----

Readout threshold mismatch did not cancel at ss_cold
   With the readout at 0.42 um by 0.3 um and the reset level at vdd - 1.15 V,
   the readout's slope at ss_cold rose from 9.4 uA/V near reset to 11 uA/V at
   threshold light. With 16 mV of threshold sigma on a 0.13 um2 gate, that is
   about 14 nA of CDS error. Fix: 0.84 um by 0.6 um (8 mV sigma) and the
   reset level at vdd - 1.25 V, where the slope changes by under 0.4 uA/V.

Readout of one long device
   One 1.68 um by 1.2 um readout left 30 mV of triode margin at reset at
   ss_cold, because the pfet's threshold rises with length. Two 0.6 um
   devices in series left 49 mV. Fix: three 0.4 um devices in series
   (51 mV), the same W/L and gate area.

Readout gain mismatch at ff, 1.62 V and -20 C
   After the core was drawn again, the mismatch run at ff, 1.62 V, -20 C
   read an offset sigma of 21.6 nA, and with vcp's bypass added 25.1 nA.
   A redrawn layout changes the extractor's device list and so the order of
   the fixed-seed draws, and the pixel's share moved from 12.8 to 18.0 nA
   between two such draws. We ran 120 samples of that condition instead
   (``signoff sim signoff/channel.toml mc --corner ff_cold --samples 120
   --at vdd=1.62 --at temp=-20``, extracted core): 23.3 nA, of which 17.6 nA is the pixel's share (the change of the pixel's
   own difference) and 14.5 nA the core's. The readout stack's gain
   mismatch is larger there than the 2 to 3 nA that the schematic split
   gave at tt. Fix: four 2.24 um by 0.4 um devices in series, the same W/L
   with 1.8 times the gate area. The same 120 samples read 17.5 nA (pixel
   10.9 nA, core 15.1 nA). pd then holds 32 fF instead of 20 fF, and the
   benches set their light from that. The price is the worst linearity
   (2.46 % to 3.37 %, at ss_cold), the settling at ss_hot (17.8 to
   19.6 nA) and the first read after power-up (see below).

First read after power-up with the larger pixel
   With the slot table's longer interval between the sample and the read
   and the larger readout, the first read after a 5 us power-up wait was
   22.2 nA from the settled read at ss_cold, against 20 nA, because the
   filtered bias lines still drift. Fix: the power-up wait is 6 us (12.9 nA
   at ss_cold).

Layout
------

Long devices drawn flat
   The first floorplan drew long devices flat (stacks 41 um wide, a core
   378 um wide) with every met4 joint at the far right. That put 101 fF
   between q and s2 and 47 fF between q and qb, and the extracted latch sat
   at q = 1.49 V. Fix: devices of L 15 um or more are drawn vertical, and
   each joint sits beside its net's stubs.

Diffusion far from a tap
   Magic's LU.2 and LU.3 flagged diffusion more than 15 um from a tap on the
   41 um stacks and the capacitor row. Fix: full-height taps at least every
   12 um in each row.

Bypass device too long for its taps
   vcp's bypass, first drawn as one 9 um by 14 um pfet at the end of the
   memory's pfet row, failed Magic's LU.3 (p-diffusion 15 um or more from an
   n-tap) at (153.1, 97.35). Fix: two 9 um by 7 um devices in parallel, the
   same gate area, which the row's taps reach.

Unrouted terminals and merged vias
   via1 on terminals that carry no route had no met2 over it (m2.4_a, Magic
   met2.5), and a rail via 0.125 um from an end tap's via merged with it
   (via2.1a_b). Fix: a met2 pad on every via1, and rail vias aligned with
   the taps'.

Taps of the resistor row came out n-type
   The resistor row fell through to nsdm, so its taps were n-taps in the
   substrate (diff/tap.10). Fix: psdm in every row but the pfet rows.

Capacitor top plates too close
   XCR's top-plate island came within Magic's capm.11 (1.34 um) and
   KLayout's capm.2b_a of XCRP. Fix: a 1.4 um margin around every capacitor.

Two nets on one track
   Sharing a track between the two rows of a channel put two nets on one
   track (via2.1a_b, met2.2), and once mended it moved m and od to the middle
   of tall channels. Fix: one track a net and a row.

Extracted core decided dark at +60 nA
   On the extracted core, ``core_read`` read both pixels at +60 nA dark at
   tt, ss_hot and ff_cold, while the schematic read all four right. The
   wiring on m and od was first cut from 58 and 67 fF to 20 and 35 fF by
   drawing long devices vertical, sharing source and drain channels between
   mirrored rows, and giving high-impedance nets the nearest tracks. That
   was not enough, and a split of the read in the same run (device currents
   of the extracted netlist at tt) found four causes, each in the entries
   below: the latch's own wiring (about -19 mV at its input), m coupled to
   the held gate (-36 nA), the output diode's slow start after rd (-39 nA)
   and a replica node 6 fF lighter than r. With all four mended,
   ``core_read`` reads 4 of 4 at tt, ss_hot and ff_cold.

Latch offset from its own wiring
   With r and rp held by ideal sources on the extracted core, the latch
   needed r 19 mV below rp to decide bright. The schematic latch decides
   within 5 mV. o1 and o2 ran 47 um to the output inverters at the far end
   of the latch rows and carried 36 and 40 fF, with 2.1 fF more from rrstb
   on o2. Removing the o-nodes' extracted capacitance alone moved the offset
   by about 30 mV. Fix: the inverters and the SR latch sit next to the
   StrongARM, and every decision node keeps an empty track from nets outside
   its pair. o1 and o2 now carry 29 and 31 fF, and the offset lies between
   -5 and 0 mV.

Held gate coupled to m
   m's track lay next to the held gate's, and vg's met4 joint ran beside m's
   stub at the switch, 0.87 fF in all. m rises about 0.3 V from the sample
   to the read, which moved vg by 0.6 mV and the memory's current by about
   36 nA at threshold light (tt). Fix: vg takes the track nearest its row
   with an empty track to m, its joint keeps 1 um from m's stubs, and the
   switch is drawn with m on its outer column and 0.4 um of extra diffusion
   each side. The coupling is 0.27 fF. Spreading the switch to 1.2 um
   changed nothing, and the rest sits in the switch itself.

Output-diode switches at the far end of a row
   The steering switches of the iout standing current were in no placement
   list, so they went to the end of the pfet row, past the degeneration
   resistors, and od ran 111 um. Fix: they sit beside the read switch, and
   each output unit has its native cascode beside it. od carries 30 fF of
   wiring instead of 38 fF.

Output diode started from the sample level
   At rd, m (at the sample level, about 0.66 V) joined od (at the 0.5 uA
   level, about 0.83 V) and pulled od down 50 mV, and the virtual ground's
   copy then took 10 ns to follow the pixel's reset. At ss_hot the threshold
   read was 100 nA low in the window. Fix: the pixel reset moved one slot
   earlier, to slots 6 and 7, with rd still from slot 7. In slot 6 the CDS
   current charges m alone, which brings m near od's final level for that
   pixel before rd. The read at ss_hot rose from 959 to 1008 nA for a
   1060 nA pixel (``core_read``, extracted). The sequencer's self-check
   holds the new table and checks that no pixel reset overlaps smp.

Replica node lighter than r
   r's route from the output mirror to the latch gives it 6.3 fF more
   wiring than rp. The strobe's kick (117 mV on r at ss_hot) then left r
   6.5 mV above rp during the decision, and the +60 nA pixels at ss_hot
   decided right with under 5 nA to spare. With XDTRIM matched to r's route
   (22 um, ``latch_replica`` within 0.8 fF with the route on r) the margin
   at ss_hot was 20 to 30 nA, but at ff, 1.62 V and 85 C the decisions moved
   about 13 nA bright and ``decide_yield`` read 0.85 there (mc, 40 samples,
   extracted). Fix: XDTRIM at 17 um, which leaves rp about 3 fF lighter
   than r with its route. ``decide_yield`` reads 1 at ff and at ss, 1.62 V,
   85 C, and the +60 nA pixels at ss_hot keep 10 to 20 nA. The block bench
   ``latch_replica`` now reads 2.5 to 3.1 fF against its own 1.5 fF, and
   ``latch_block``, whose r now carries the core's route, gives no q at
   +2 mV. Both are listed misses in signoff/pending. The latch alone, with r
   and rp held by ideal sources at ff and at ss, 1.62 V, 85 C, trips within
   4 mV of zero, so the bright term at ff is not the latch's static offset,
   and it has not been found. The bright term was XDTRIM's own leakage
   at 0.15 um, 26 nA at ff, 1.62 V and 85 C, and XDTRIM is now 23 um by
   0.5 um, matched to r in full (next entry).

Route on r against junction on rp
   With XDTRIM at 23 um and 0.5 um long, ``latch_replica`` reads -0.58 to
   1.12 fF at the seven block corners. ``latch_block``, its r loaded like
   the replica with r's 6.3 fF route as a capacitor of its own and the
   device share as 10.6 um of the same trim, still gives no q at +2 mV at
   ff_cold and ff_passive_high. The latch trips at +3.2 mV at ff_cold
   (bisection of the same deck). The strobe's kick takes r and rp about
   0.3 V down, and the trim's junction capacitance falls as its reverse bias
   grows, while the route does not, so rp falls 4 mV further than r in the
   first 0.4 ns. The same deck with the replica's own load on r trips
   within 0.05 mV of zero. Of the 3.2 mV, 1.4 mV remains with the route set
   equal to the junction share's 5.93 fF at ff, so about half is the
   junction's corner and half its nonlinearity. A 1.85 um MIM on rp for the
   route share, with XDTRIM at 10.6 um, overshot (latch_replica -2.0 fF at
   tt and -3.4 fF at ss_hot, trip at -5.6 mV at tt), because the MIM
   follows the capacitor corner and the route does not. Proposed fix: draw
   rp's route beside r's and to its length, and cut XDTRIM to the device
   share (about 10.6 um). The row stays in signoff/pending until then.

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

Pixel reset shortened to one slot
   With rst in slot 7 alone, so that od had one slot more after the reset,
   settling at ss_hot moved from 41.5 to 49.7 nA and the memory stage's
   systematic error at ff_cold did not move. A probe in the same run showed
   the memory side settled within 2 nA and iout 50 nA short, pulled by r's
   own swing in the window. On the extracted core the same change moved the
   nominal CDS error at tt, 1.62 V and -20 C from -52 to -72 nA, because the
   output diode's transient starts when rst and rd rise in slot 7, and the
   reset's release then falls nearer the window. Fix: reverted to slots 7
   and 8.

Reset and read a slot earlier
   With the sample ending at slot 4, the reset in slots 6 and 7 and rd from
   slot 6, the output diode had six slots before the window instead of five.
   The nominal CDS error on the extracted core at tt, 1.62 V and -20 C moved
   only from -52 to -42 nA, and the sample lost a slot. Fix: none, reverted.
   The reset alone later moved to slots 6 and 7 with rd kept in slot 7
   (``Output diode started from the sample level`` under Layout).

Systematic line over the threshold range (open)
   Read with r near balance on the schematic at ss, 1.62 V, the line is
   +15.2 nA at the bottom of the range and -20.7 nA at full scale at -20 C
   (+18.1 and -19.1 nA at 85 C), a gain error of -1.9 %. The split by
   device currents (``mc_split``) puts +18 nA at the bottom and -7 nA at the
   top in the output mirror, where od settles from the steered level toward
   a dark read and up toward full scale, -12 nA at the top in the memory (J
   4 nA lower in the read as m rises, the held current 3.4 nA lower) and
   -3 nA in the virtual ground at both ends. Attempts, each at ss,
   1.62 V at -20 C and 85 C: no steering of the iout standing current
   (+9.4 and -24.5 nA), J's cascode at 2 um long (+15.4 and -36.2 nA,
   m slower), and a capacitor across each degeneration leg, 0.2 pF
   (+28.9 and -90.3 nA) and 1 pF (+17.1 and -68.7 nA), whose slow doublet
   carries the previous pixels into the read. All were reverted.

J's line filter unmasked the read path's lag
   On the extracted core the line reads -85 to -94 nA at full scale at ss,
   1.62 V, and ``core_read`` decided both +50 nA pixels dark at ss_hot. A
   split by device currents of the extracted netlist at 85 C shows J 1.1 nA
   apart between the sample and the read, and the current into od 52 nA
   short of the copy's difference, because m and od are still rising in
   the window. With J's line unfiltered, J rose 30.7 nA in the read as m
   moved, which had hidden part of that lag (the line then read -55 nA).
   The filter stays, because J's line gave 37 nA of the noise, and the lag
   is left to the settling work. ``settle`` at ss_hot now reads 64.9 nA at
   full scale and 41.1 nA for the dark read after it.

Dark read after full scale
   With the layout fixes and the earlier reset, ``settle`` at ss_hot read
   13.8 nA at full scale and 62.3 nA for the dark read after it (extracted
   core). While the pixel is held in reset, pd sits 13 mV above its level
   after the release (the reset switch's own charge), so the column current
   is 0.12 uA low during slot 7, when rd is already closed, and the output
   diode at its 0.5 uA standing current was slower than the window in
   discharging. Attempts: the pixel reset in slot 6 alone (dark 56.2 nA,
   full scale 22.4 nA), and no steering of the iout standing current, so
   that od waits at the dark level (52.6 and 16.3 nA, but the threshold
   reads at ss_hot moved about 10 nA dark). Both were reverted. The row was
   met later by the read path's own time constant (``Read path at
   4 Mpixel/s``).

Read path at 4 Mpixel/s
   After J's line was filtered, ``settle`` at ss_hot read 64.9 nA at full
   scale and 41.1 nA for the dark read after it (extracted core). We split
   the error with holds at the end of the sample and at the end of the read,
   on copies of the extracted deck with node voltages and device currents
   saved. About 21 nA at full scale was the memory's sample, still 32 nA
   high at the end of slot 5. In slot 15 no row was selected, so the virtual
   ground fell to its standing current and x dipped 54 mV, and on the next
   select it overshot 28 mV and took three slots to settle, which left the
   memory three slots of its 15 ns time constant. The other 45 nA was the
   read, with a 48 ns time constant at full scale (3.5 uS of degenerated
   diode against about 170 fF on od and m). Removing a wiring capacitance
   from the deck showed how much each part cost at full scale: od to vss
   13.7 fF, 12.5 nA; od to r 3.4 fF, 11.4 nA; the rest of od's wiring
   9 nA; m's wiring 18 nA; half of J's cascode 9 nA. Three design changes,
   each judged with ``settle`` at ss_hot on the extracted core (full scale,
   then dark):

   - One row always selected, handed to the next on the edge that ends the
     strobe, the sample in slots 0 to 5 and the read through slot 15, so
     that the freed slot goes to the read: 38.9 and 30.6 nA.
   - J's cascode at 16 um instead of 32 um: 31.9 and 27.7 nA. J then loses
     3.5 nA between m at 0.65 V and 1.25 V at ss_cold, against 2 nA before
     (a DC sweep of J, its cascode and their bias diodes alone, schematic).
   - The core drawn again with the read switch and the steering switch
     beside the unit arrays, od's standing-current pair in the middle of its
     group, and r kept 4 um from od and m: od's wiring from 30.0 to 22.1 fF,
     od to r from 3.4 to 0.22 fF, m from 20.1 to 18.6 fF. 16.1 and 17.8 nA,
     met.

   Other edits of the extracted deck were read and not taken (totals before
   the bench's correction for the pixel's drift, full scale and dark): the
   output units at 2.8/1 um with the same area (-32 and +27 nA, dark worse
   and the match left to the Vt term), rd one slot later (-21 and +31 nA),
   the pixel reset in slot 6 alone (-37 and +19 nA), no steering (-41 and
   +6 nA), half the iout standing current steered (-36 and +16 nA), and a
   0.4 pF store, which settles the sample (-21 to -5 nA) but doubles the
   bandwidth of the sampled noise, while ``noise_cds`` at tt has 0.1 nA of
   margin. The 8 Mpixel/s stretch figure is 304 nA.

First read after power-up read the first exposure
   The first read after the ramp sat 64 nA above the read 1.75 us later,
   because the first exposure integrates from the level that the priming
   reset left, not from the channel. Fix: each read of ``startup`` is taken
   against the pixel's own difference. The first read is then within
   2.6 nA of the settled one at tt (schematic).

Settle's final value corrected by the pixel's current
   The first correction of the held final value used the change of the
   pixel's row-switch current between the passes. It moved the figure by
   -180 nA at ss_hot, because the pixel's current at the end of an at-speed
   sample also carries x's settling. Fix: the correction is pd's own swing
   difference times the held full-scale gain (0.6 nA full, 6.5 nA dark at
   ss_hot).

Device names lost in the extracted core
   The stage split of the mismatch bench read device currents by instance
   name, and the extracted core names its devices X0 to X143, so every
   measure failed there. Fix: on the extracted core ``mc`` splits the offset
   into the pixel's share and the core's, and ``mc_split`` runs the same
   passes on the schematic core with the full split.


Model
-----

Model 3.5 % off the transistors with x at vref
   The model's first pixel fit held x at vdd - 0.15 V. In the column, x sits
   4.4 mV lower at tt, because the virtual ground's conveyor draws about
   4.4 uA through the bench's 1 kOhm on vref, so the readout works at
   0.154 V and carries 2.7 % more current. agree_pct read 3.5 %. Fix: the
   model bench reads x in its chain run and fits the pixel with x held there
   (0.73 %).

Storage capacitor at a tenth not seen by the model
   The first planted fault for the model drew the storage MIM at a tenth of
   its area. agree_pct moved only from 0.73 % to 0.94 %, because the error it
   makes is the held gate following m through the switch overlap, which is
   a gain error that the chain run measures too (copy_gain 0.987 to 0.916).
   Fix: the fault draws the MIM at four times its area, which leaves the
   memory short of settling in its sample slots, so the held current depends
   on the level before the sample. The model's constant injection offset
   cannot follow that, and agree_pct reads 3.1 %.
