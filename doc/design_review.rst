Design review
=============

The channel plan was reviewed before any circuit was drawn, and again later by
reading the plan against the specification. The reviewers worked concrete
cases by hand: headroom and range at the worst corner, stability with the real
column, the sequencer's handovers, the budgets and the CPU time of the longest
run. Each line below is a fault that they could show, with the fix that the
design took and the bench or run that covers it in this repository.

The second table holds the cases of the later reading. Where a case called
for a circuit change, the fix is in the circuit, and no limit was eased.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - A pfet pixel reset cannot pass the reset level at ss_cold. The readout
       needs pd below about 0.55 V to stay in triode, and a pfet with its
       gate at 0 V stops near 0.7 V.
     - serious
     - nfet reset driven to vdd; readout and row switch stay pfet.
     - ``function`` at ss_cold, ``linearity`` at every corner
   * - R1
     - A memory bias of 8 uA is below the input branch at ff_cold full scale,
       so the memory cuts off and the transfer clips.
     - serious
     - J is 12 uA, later 10 uA to meet the power row. With the readout
       sized here, the virtual ground's copy carries at most about 6 uA at
       ff_cold full scale, so the memory keeps about 3.6 uA.
     - ``cmem_block`` prints the memory's error and saturation margin at
       full scale at every corner
   * - R2
     - A saturated pixel pulls m and the storage gate near ground, and the
       next pixel's sample is about 120 nA short.
     - serious
     - Overrange clamp on m, set by a replica stack near 0.3 V, under m's
       working range.
     - ``function`` reads a saturated row followed by a dark one
   * - R3
     - The output mirror starts each read from zero and lags the strobe by
       75 to 200 nA.
     - serious
     - Standing current of about 0.5 uA in the output diode, matched in the
       threshold leg; rd from slot 7.
     - ``settle``, ``function``
   * - R4
     - A virtual-ground copy sized for 0.57 % puts a 25 ns pole ahead of the
       memory, and five sample slots leave 5 % of a step.
     - serious
     - The copy runs at gm/ID near 8 with 6.4 um2 a device, and the loop
       crosses over near 20 MHz.
     - ``settle``, ``vg_loop``
   * - R5
     - Switch charge and kickback on a 31 fF reset node against a stiff vrr
       give 30 to 55 nA toward a bright decision.
     - serious
     - Replica reference node with a matched reset switch on the same edge
       and a matched input device.
     - ``mc`` (``decide_ok`` and the mean of ``offset_na``)
   * - R6
     - At vrr of vdd/2 neither switch type restores r at ss_cold.
     - moderate
     - vrr is vdd - 0.55 V with a pfet reset switch.
     - ``function`` at ss_cold
   * - R7
     - smp ending and rd starting on one edge would join the storage
       capacitor to the output diode.
     - moderate
     - rd starts in slot 7, a slot after smp ends. The pixel reset, later
       moved to slots 6 and 7, never overlaps smp.
     - sequencer self-check (``make rtl-check``), ``function``
   * - R8
     - A settle bench that holds the clock with the light on lets pd run
       down, and two equal cycles hide the memory's step.
     - serious
     - Dark, full scale, dark; the light steps off at the end of the measured
       reset.
     - ``settle``
   * - R9
     - A short frame's photocurrent discharges pd between sample and read, a
       gain loss of 3 % to 25 %.
     - moderate
     - An exposure pulse before the sample, then a 40-row frame's
       photocurrent during the cycle.
     - ``linearity``, ``mc``, ``power``, ``settle``
   * - R10
     - An offset taken at 10 % of full scale scales the gain-type terms by
       0.2.
     - moderate
     - ``offset_na`` at threshold-level light; ``offset_low_na`` at 10 % for
       information.
     - ``mc``
   * - R11
     - S taken at the strobe while r integrates over slots 12 and 13 puts a
       lagging mirror's error into every sample.
     - serious
     - S is the mean of iout over slots 12 and 13.
     - ``mc``
   * - R12
     - The decision row never ran tt or fast and hot at 1.62 V, and a failed
       crossing measure voided a run.
     - serious
     - Decisions at 1.62 V, -20 C and 85 C on tt, ss and ff; q is read at a
       fixed time.
     - ``mc`` in the ``decide_yield`` row
   * - R13
     - CI time was three to five times short.
     - moderate
     - Two passes of one pixel row per mismatch sample, nodes saved sparingly,
       one sample timed before the rest was built.
     - CI time in the README

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A full-scale pixel after a dark one leaves the memory 50 nA short when
       smp opens. The settle bench compared iout at the strobe with iout 2 us
       later in the same held read, so both values held the same error.
     - serious
     - The final value comes from a second pass with the same light history
       in which the clock is held 2 us at the end of slot 5 and again at the
       end of slot 14, with the light gated off while held.
     - ``settle``
   * - 2
     - The decisions centred iref on the channel's own nominal output, so a
       systematic offset ahead of iout (memory injection, for example) was
       never seen.
     - serious
     - The nominal pass measures the readout transistor's own current at the
       sample instant and after the reset, and the decisions use that
       difference plus and minus 60 nA. S stays for ``offset_na`` alone.
     - ``mc``
   * - 3
     - A near-minimum readout has 0.1 um2 of gate, and at ss_cold its slope
       at reset is 10 % to 15 % below its slope at threshold light, so its
       threshold mismatch no longer cancels (10 to 15 nA against 2 nA
       budgeted).
     - serious
     - The readout is 0.84 um by 0.6 um (0.5 um2, 8 mV threshold sigma) and
       the reset level moved from vdd - 1.15 V to vdd - 1.25 V, where the
       slope changes by under 0.4 uA/V between reset and threshold light at
       every corner. The kit models threshold mismatch only, so the readout's
       gain-factor mismatch cannot be simulated; the error budget carries it
       as an estimate.
     - ``mc`` at every corner; readout sweep in doc/error_budget.rst
   * - 4
     - The offset and settling rows require the extracted core, but the only
       configuration judges schematics, so a layout fault could not block a
       release.
     - serious
     - The drawn core has its own analog configuration with DRC, LVS and
       extraction, and the channel's configuration simulates the core from
       its GDS.
     - ``signoff/core.toml``, every row of ``signoff/channel.toml``

Review of the first build
-------------------------

The first complete channel was read and run at tt, ss_hot and ff_cold, with
the mismatch run split stage by stage and the settle bench probed at each
stage. These are its cases. The fix is what the design took; the last column
names the bench or run that shows it here.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - r is free from slot 12 to slot 8 of the next pixel and runs to a
       rail after each strobe. The threshold copy leaves saturation and its
       12 pF gate line swings, so the copy reads 1.26 to 1.30 uA at 1 uA of
       iref, and every decision of the mismatch run is wrong.
     - serious
     - rrst in slots 15 and 0 to 11, and asserted while rst_n is low. The
       sequencer's self-check holds the new table and checks that strobe
       hands r to rrst at the edge that ends the strobe.
     - ``rtl-check``, ``tests/test_phases.py``, ``decide_yield``,
       ``mc_split`` (``thr_copy_na``)
   * - L2
     - In the window r swings from vrr to 0.27 V or 1.76 V. The r copy units
       go into triode below about 0.6 V and the threshold copy drops out
       above 1.49 V, so linearity reads 4.13 % at ff_cold.
     - serious
     - Every output unit carries a native cascode gated from od, so its
       drain stays about 0.65 V above its source wherever r is. A stack of
       four native nfets gated from vrr clamps r's low side (an identical
       stack sits on rp), and a diode-side twin of the copy cascode gives
       both sides of the threshold mirror the same drain voltage.
     - ``linearity`` at every corner, ``outmirror_window``
   * - L3
     - m floats in slots 15 and 0, J loses its cascode, and the memory
       stores J's recovery: most of the 70.6 nA of settling at ss_hot.
     - serious
     - smp in slots 15 and 0 to 5, so the memory holds m between reads. rd
       hands m to smp at the edge that ends the strobe, when the decision
       is already held in the SR latch.
     - ``settle``, ``rtl-check``
   * - L4
     - The virtual ground's sink and copy have 0.12 V of drain against a
       0.115 V saturation voltage at ff_cold, and the cascodes' mismatch
       moves the copy by 5.7 nA/mV (20 nA sigma).
     - serious
     - N1 and N2 at 4 um by 6.4 um with vcn about 0.45 V above the
       cascodes' own gate voltage, and cascodes on the conveyor sinks. The
       compensation capacitor went, because the larger sink gates carry it.
     - ``vg_block``, ``vg_loop`` at every corner, ``mc_split``
   * - L5
     - The readout's 8.2 mV threshold sigma acts through the triode
       slope's curvature, 12.4 nA at ff_cold.
     - serious
     - Readout of three 1.68 um by 0.4 um pfets in series (W/L 1.4, 2 um2
       of gate), which keeps 51 mV of triode margin at reset at ss_cold
       where one 1.2 um device keeps 30 mV. pd now holds about 20 fF and
       the benches set their light from that.
     - ``pixel_block``, ``linearity`` at ss_cold, ``mc_split``
   * - L6
     - Output units of 2.8 um2 give 12.1 nA at ff_cold, and the minimum
       memory dummy 6.7 nA.
     - serious
     - The memory's dummy is 0.45 um by 0.17 um against a 0.94 um switch,
       which balances the switch's charge at 1.62 V and 1.98 V (memory stage
       within 3 nA in the channel at seven corners, 1.4 to 2.1 nA of sigma).
       Larger output units slowed od past the read window (50 ns), so the
       units stay at 2.8 um2 and the output mirror is still the largest
       mismatch term. offset_sigma is met on the extracted core once the
       drawn core's cases D1 to D5 were mended.
     - ``mc`` and ``mc_split`` (``offset_out_na``), ``cmem_block``
   * - L7
     - Systematic CDS error of -30 nA at tt and -69 nA at ff_cold: J moves
       with m, the copies sit at another drain voltage than the diode, od
       still falls in the window.
     - serious
     - J of ten 4 um by 1.5 um units under a 32 um by 1 um cascode, XMC
       2 um long, the output copies cascoded from od. The schematic core is
       within 6 nA at every corner (``mc_split``). The extracted core first
       read 18 to 59 nA low; with the cases D1 to D5 below mended it reads
       2 to 19 nA low at the four corners (18.6 nA at ss_cold, over the
       15 nA aimed at), and decide_yield is met.
     - ``sys_na`` of ``mc`` per corner, ``cmem_block``
   * - L8
     - i(Viout) alternates from step to step, settle read single points,
       pd leaks into the held final value, and one sample moved 6 nA with
       reltol.
     - moderate
     - Every bench reads window averages. settle corrects its held final
       value by pd's own swing at the held full-scale gain (the pixel's
       current would carry x's settling too). mc runs at reltol 1e-4.
     - ``settle``, ``mc``
   * - L9
     - ``make run`` printed only the count of right decisions.
     - minor
     - ``make run`` prints each row's swing, the decision it should get, q
       and the decision made.
     - ``make run``

Review of the drawn core
------------------------

The extracted core first read every +60 nA pixel of ``core_read`` dark. Its
read was split in the same runs by device currents of the extracted netlist,
and the latch was tested alone with r and rp held by ideal sources. These are
the cases found.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The latch needs r 19 mV below rp to decide bright. Its output nodes
       ran 47 um to the inverters and carried unequal wiring (36 and 40 fF).
     - serious
     - The inverters and the SR latch sit next to the StrongARM, and each
       decision node keeps an empty track from nets outside its pair. The
       offset is now -5 to 0 mV.
     - ``core_read``, ``decide_yield``
   * - D2
     - m's rise from the sample level to the read level couples into the
       held gate through 0.87 fF and moves the memory's current 36 nA at
       threshold light.
     - serious
     - The held gate's track lies nearest its row with an empty track to m,
       its joint keeps 1 um from m's stubs, and the switch is spread. The
       coupling is 0.27 fF.
     - ``core_read``, ``mc`` (``offset_core_na``)
   * - D3
     - Two steering switches fell to the end of a row and ran od 111 um.
     - moderate
     - Every output-mirror device is placed in the floorplan, each unit
       beside its cascode. od carries 30 fF of wiring.
     - ``settle``, ``core_read``
   * - D4
     - At rd, m joins od from the sample level and pulls od 50 mV down, and
       the copy's lag after the reset adds to it. The threshold read at
       ss_hot is 100 nA low.
     - serious
     - The pixel reset in slots 6 and 7, a slot before rd, so the pixel's
       own CDS current brings m near od's level before they join.
     - ``core_read``, ``rtl-check``, ``tests/test_phases.py``
   * - D5
     - r has 6.3 fF more wiring than rp, and the strobe's kick then leaves r
       above rp during the decision.
     - serious
     - XDTRIM at 17 um. Matched in full (22 um), the decisions at ff,
       1.62 V, 85 C moved bright and decide_yield read 0.85 there.
     - ``decide_yield``, ``core_read``, ``latch_replica``


Review of the extracted channel
-------------------------------

The channel with its drawn core was run again at every corner and read: the
settle bench with node voltages in every slot, a .noise of the sampling and
reading states, the latch's currents in the window at ff, 1.62 V and 85 C,
and the mismatch run at other thresholds. E2, the read path's settling, was
taken up after the others, together with N2 from the review of the second
and third stages.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Sampled noise at the decision was about 47 nA rms at tt once the
       sampling and reading states are combined with the CDS weighting.
       J's bias line gave 37 nA and the virtual ground's bias lines 22 nA,
       near 4.6 MHz where CDS doubles a shared source. The old one-state
       estimate (38.7 nA) was neither an upper nor a lower bound.
     - serious
     - RC filters of 500 kOhm and 2 pF (res_high_po, cap_mim_m3_1) on J's
       gate line and on the virtual ground's pb and nbs lines, 0.8 pF of
       storage, and the conveyor sinks at W/L 0.5. The noise bench runs
       both states with a kit mirror for each bias input and the pixel's
       reset noise. The sequencer holds the memory sampling in reset, so
       the filtered lines settle at their working level before the first
       pixel.
     - ``noise_cds``, ``startup_read``
   * - E2
     - The dark read after full scale settled to 62.3 nA at ss_hot on the
       extracted core against 20 nA, with about 125 fF on od and m hanging
       on a degenerated diode of about 3 uS. The schematic core read 20 nA,
       so only the extracted core can judge the row.
     - serious
     - One row always selected, handed over on the edge that ends the
       strobe, so that the virtual ground never falls to its standing
       current and the freed slot goes to the read (rd from slot 7 to 15);
       J's cascode at 16 um; the core drawn again with od's wiring from
       30.0 to 22.1 fF and r kept 4 um from od and m (od to r 0.22 fF).
       Each step is in doc/failures.rst, Read path at 4 Mpixel/s.
     - ``settling``, ``core_read``
   * - E3
     - XDTRIM, a minimum-length off pfet on rp, leaked 26 nA at ff, 1.62 V
       and 85 C and moved every decision about 31 nA toward bright.
     - serious
     - XDTRIM at w = 23 um, l = 0.5 um, matched to r in full. The leakage
       of every short device on a held or integrating node is listed in
       doc/error_budget.rst (Leakage), and none needed lengthening.
     - ``latch_replica``, ``leakage``, ``decide_yield``
   * - E4
     - The offset row ran ff only at 1.98 V, while the main figure is stated
       at 1.62 V.
     - moderate
     - The locked row offset_sigma_1v62 reads the same mismatch runs as
       decide_yield.
     - ``offset_sigma_1v62``
   * - E5
     - The drawn core is too wide to serve as one column of a row.
     - moderate
     - None yet. The filters made it larger (190 um by 325 um). A core drawn
       to a column pitch is later work.
     - ``core.area_um2``
   * - E6
     - Every decision row ran at a 1 uA threshold. At other thresholds the
       systematic line fell from about +20 nA near zero signal to about
       -38 nA near the top of the range at ss, -20 C, 1.62 V.
     - serious
     - Rows at both ends of the range and decisions at the top. The line
       is read with r near balance, because a fixed 1 uA threshold lets r
       pull od through the r cascodes. Not met: the split puts most of
       the line in the read path's lag (doc/error_budget.rst, Threshold
       range), which the settling work takes up.
     - ``systematic_low``, ``systematic_top``, ``decide_top``

Review of the second and third stages
-------------------------------------

The plan for the closed channel and for a row of columns with a shared
threshold DAC was reviewed by working cases through it with short block
runs. N2 bears on the channel and is taken up here. N1 and N3 to N6 belong
to the row, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N2
     - A current buffer between m and od has no headroom at 1.62 V. Only a
       pfet with its source on m can carry the CDS current, and with od at
       1.25 V (ss_cold, 2 uA threshold) m would sit near 1.35 V, where J
       is 14.6 nA low.
     - serious
     - No buffer. The read path was made faster by the other ways: the
       slot table, J's narrower cascode and less wiring on od and m (E2).
       J at 16 um loses 3.5 nA between m at 0.65 V and 1.25 V at ss_cold
       (DC sweep of J and its cascode alone, schematic).
     - ``settling``
