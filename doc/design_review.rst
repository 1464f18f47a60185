Design review
=============

The plan was reviewed before any design work by readers who had no part in it and got only the requirements and the plan. Each finding below names its failing case, what was done about it and the test or run that covers it now. Parts that are not built yet say so, and their rule stands on the matching row of ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A planted fault patches C++ sources, and a copied CMake tree cannot be rebuilt in signoff's copy.
     - serious
     - Each ``[[fault]]`` runs ``scripts/fault-build``, which configures a fresh tree at ``build/cmake`` in the copy by relative path and builds only ``farwire`` through ccache (``CCACHE_BASEDIR`` at the copy's root).
     - faults check of ``signoff run signoff/sky130_study.toml`` (both faults caught, 28 s with a warm cache)
   * - With WG,opt as sqrt(C3/C2) a verb that exits non-zero on a missed bound turns the fault into a crash, which is no catch.
     - serious
     - A verb exits non-zero only when it cannot measure. Figures outside their bound are printed and judged by spec rows.
     - fault ``wopt_inverted``, caught on ``spec:wopt_error``
   * - OpenSTA counts a bus lane's line twice through the Z pin capacitance.
     - serious
     - Every three-state table is indexed by C_Z plus the outside load and simulated at the index less C_Z. The bus cells go into a Liberty file of their own, judged by ``signoff/sky130_bus.toml`` with a -C_Z fixture on Z. Built on sky130A; ihp-sg13g2 is not built yet.
     - ``arcs`` of ``signoff run signoff/sky130_bus.toml`` (32 of 32); ``ZCapacitance.*``; pending ``farwire:cell:sg13g2_ebufn_2``
   * - The sky130A bus lane is timed outside every table (250 fF against 125 fF, 2.9 ns slew against 1.5 ns).
     - serious
     - The kit ebufn_2's load index reaches 400 fF plus its C_Z, and the index pass takes in the bus lanes, so every sky130A library's slew index tops out at 5.1 ns above fw_ebufn_2_serp2880's 4.58 ns. The timed path that would show an extrapolation is not built yet.
     - ``CharCells.WholeSky130Library``; the summary of ``farwire all runs/ci.toml`` (``slowest_lane``); pending ``farwire:proof:timed-paths``
   * - The kit grid misses 5% or 2 ps between points, and signoff simulates one point between grid points per table.
     - serious
     - Not built yet. The characteriser simulates every interval's centre and splits intervals that miss by more than 4% or 1.6 ps.
     - pending ``farwire:writer:liberty``
   * - The WG,opt gate rests on sub-picosecond differences, and a vertex through three points follows noise and a bin edge.
     - serious
     - Every width is built from identical 1 um and 2 um fingers, the sweep minimum is a fit of a + b/WG + c WG to every point within 10% of the lowest delay, and the rings run with reltol=1e-4.
     - ``StudySweep`` tests; ``spec:wopt_error`` of ``signoff/sky130_study.toml``
   * - The release configurations cannot pass in CI, which builds only the nominal corner.
     - serious
     - Release configurations run with ``--release`` before a release, never in CI.
     - ``.ci/run`` names the one configuration it runs; pending ``farwire:signoff:sky130_release``
   * - The line's resistance stays at 25 C at every corner (24% low at 100 C).
     - serious
     - Every ladder resistor carries the kit's tc1, tc2 and reference temperature (30 C for sky130A met1) through an ngspice resistor model.
     - ``spec:ladder_hot`` (ladder at 100 C against the hand value, 6e-5%); ``Wire`` R(T) tests; per-corner SPEF pending ``farwire:wire:hot-corner-spef``
   * - The ihp-sg13g2 Liberty headers have no voltage map.
     - serious
     - Not built yet. Maps are written from the kit file's supplies where the header has none.
     - pending ``farwire:writer:liberty``, ``farwire:kit:ihp-sg13g2``
   * - The own read check repeated signoff's Liberty read.
     - minor
     - Our check judges only the SPEF and SDF reads.
     - pending ``farwire:proof:sta-reads``
   * - The pF fault had no pF in its path.
     - minor
     - Not built yet. The patch goes where the Liberty and SPEF writers scale to pF, and the ladder check reads OpenSTA's capacitance of the written SPEF net.
     - pending ``farwire:fault:pf-read-as-ff``
   * - Rings of every width in one transient share the fastest ring's time step.
     - minor
     - One ring per transient. Since alterparam cannot change an instance count, each deck holds one width and sweeps the lengths (see below).
     - ``StudyRun.SerpentineDeckHoldsTenSegmentsAndOneTransientPerLength``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - fw_ebufn_2_serp2880 at 1.8 V: the line's 0.80 pJ a cycle sits in the internal energy, and OpenSTA adds C_Z VDD^2/2 an edge through the Z pin, so it reports 1.60 pJ. A v*i deck that subtracts only the outside load agrees with the wrong value.
     - serious
     - Not built yet. The rising edge of a three-state lane subtracts (C_Z plus the outside load) VDD^2, the v*i deck removes the same C_Z energy, and OpenSTA's total power for one bus lane is held against ngspice.
     - pending ``farwire:power:internal``
   * - A timed path 18% off passes CI, because the own checks (timed paths, SDF, mapping, STA reads, C_Z) have no bench or spec row.
     - serious
     - Every own check built so far (wire R' and C', ladder totals, ladder delay, hot resistance, the study's two gates) is a bench with a spec row in ``signoff/sky130_study.toml``, run on the binary just built. The rest must come the same way when they are built.
     - ``spec`` check of ``signoff/sky130_study.toml``; pending ``farwire:proof:*``
   * - One bus_lane0 netlist cannot be right with both the SPEF (line again, about 300 ps extra) and the SDF (no INTERCONNECT).
     - serious
     - Not built yet. Two named netlists are delivered, the lane macro with the SDF and the plain driver with the SPEF, with the pairing in the datasheet and the checks run on those files.
     - pending ``farwire:writer:spef``

Review of the study as built
----------------------------

The study's build changed the plan in two places: each deck holds one width and sweeps the lengths, and every deck reads its corner from a ``corner.spice`` beside it. One fresh reviewer got the requirements, the plan and those changes, ran ngspice on copies of the stored decks and refitted the stored points.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Widths cannot be swept by alterparam, because every own inverter is WG separate finger instances and alterparam cannot change an instance count. ngspice's netlist ``.if`` blocks, the one way to switch instances by parameter, stop sky130A's combined library from loading (undefined parameters such as crdll1).
     - serious
     - Each deck holds one width and sweeps the lengths with alterparam and reset, one ring per transient. The cost is one model load a width (35 decks a corner).
     - ``StudyRun.PlanHasEveryDeckOnce``
   * - WG,opt misses its 5% gate against the dense sweep: 10.06% at 1.62 V (11.71 um against 13.02 um at 2.88 mm) and 5.76% at 1.80 V. The sweep optimum moves 8.3% between 1.44 and 2.88 mm at 1.62 V, so an L-independent WG,opt passes only between 12.37 and 12.63 um. Halving or cutting tmax to a tenth moved tauD by at most 0.084 ps, so it is not noise.
     - serious
     - Fixed by the length-aware optimum in the next table.
     - ``spec:wopt_error``; fault ``wopt_inverted``
   * - The comb's stop time was sized with the line's resistance, which a comb does not have, so comb_w30 simulated 69 to 97 periods instead of 8 (63 to 80 s, the longest deck).
     - minor
     - The estimate leaves R out for the comb load.
     - comb deck times in the run logs
   * - On 2 cores the sky130A study takes about 11 min for three supplies, and a CI that ran ``farwire all`` before signoff would simulate it twice.
     - serious
     - CI runs the study only under signoff. ``make study`` is the standalone job and is not part of CI.
     - ``.ci/run`` stage times on a clean clone at commit 5f82e23: 314 s in all on 8 cores (sky130A signoff 114 s, ihp-sg13g2 177 s) and 1132 s on 2 cores under taskset (405 s and 640 s)
   * - The build carries debug info and ccache hashed the working folder, so a fault's copy got 0 of 13 cache hits (47 s on 2 cores).
     - minor
     - ``CCACHE_NOHASHDIR=1`` in the Makefile, ``.ci/run`` and ``scripts/fault-build`` (12 of 13 hits, 15 s).
     - faults check times
   * - The ladder's resistor model has tnom = 30 C, so at 25 C the line is 1.59% below R'L, and ladder_hot uses the same reference, so it cannot see it.
     - minor
     - None. R' is taken at the reference temperature of the kit's own metal resistor model (30 C for sky130_fd_pr__res_generic_m1, whose sheet resistance 0.124 ohm/sq is within 1% of Magic's 0.125), so the 1.6% at 25 C is the kit's temperature coefficient at work.
     - ``spec:ladder_hot``; ``Wire`` R(T) tests
   * - An ihp-sg13g2 deck run without the kit's ``.spiceinit`` loads no PSP model and fails on an unknown model with no word of the cause, and a changed OSDI file would still hit the cache, since no deck names it.
     - serious
     - Every ihp-sg13g2 run folder gets a copy of the kit's ``.spiceinit``, ngspice runs with ``PDK=ihp-sg13g2``, the cache key covers the ``.spiceinit`` and each OSDI file it loads, and a failed run in a folder without ``.spiceinit`` says so.
     - ``IhpNgspice.RunFolderHoldsSpiceinitAndRunsWithoutItFail``, ``IhpCache.ChangedOsdiFileMisses``
   * - The WG,opt miss repeats on ihp-sg13g2: 7.77% at 1.08 V and 5.43% at 1.20 V (2.98% at 1.32 V), with alpha falling 19% and 12% between 2 and 30 um.
     - serious
     - Fixed by the length-aware optimum in the next table.
     - ``spec:wopt_error`` of ``signoff/ihp_study.toml``
   * - The specification checks WG,opt at held-out lengths, while the sweep ran at 1.44 and 2.88 mm, and 2.88 mm is a fit length.
     - minor
     - The sweep runs at 1.44 and 2.40 mm, and the kit loader refuses a sweep length that is not a held-out length.
     - ``Kit.SweepOnlyAtHeldOutLengths``

Length-aware optimum and stopping a run
---------------------------------------

The study's model changed as the architecture's section on the study now describes, and that change had the plan's review (the design review document, section "Review of the length-aware study model and the characterisation plan"). The rows below are what the build of it found. The study figures come from the signoff runs that the study reports name.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The study's form misses the sweep by 10.1% at 1.62 V on sky130A (7.86% at 2.40 mm), because alpha falls with WG and sqrt(C2/C3) has no length term. It uses 0.987 of the tauD bound at 30 um and 2.40 mm.
     - serious
     - Length-aware optimum. alpha(WG) = C1' + C4/WG + C5 WG is fitted over the fit widths, and WG,opt(L) = sqrt((C2 + C4 L) / (C3 + C5 L)). The worst WG,opt error is 2.01% on sky130A and 3.21% on ihp-sg13g2, and fit_error_of_bound at most 0.36 and 0.83. The study's form stays in the reports as a finding, not a gate.
     - ``spec:wopt_error`` and ``spec:fit_error`` of both study configurations; ``StudyFit`` and ``StudyRun`` tests; fault ``wopt_inverted``
   * - ``wopt_error`` stood on ``signoff/pending`` although it is an accuracy gate on unseen points.
     - serious
     - ``scripts/check-pending`` counts ``spec:wopt_error`` as an accuracy gate, and the row is gone from the list.
     - ``Pending.Fails.wopt_error``
   * - On ihp-sg13g2 the new form moves fit_error_of_bound at 1.20 V from 0.722 to 0.825, with the worst point at 10 um and 1.44 mm (-3.9%).
     - minor
     - None. Both forms leave tauD about 3.5% low near the optimum at 1.44 mm on this kit, and the gate holds with 17% margin.
     - ``spec:fit_error`` of ``signoff/ihp_study.toml``
   * - Sent SIGTERM, farwire died and left up to eight ngspice processes running. Sent SIGINT as a background job, whose shell sets SIGINT to ignored, it ran to the end.
     - serious
     - Handlers for SIGINT and SIGTERM are installed whatever the inherited disposition. They kill every registered ngspice run, the pool starts no further run, nothing killed is parsed or cached, and the verb prints one line and exits with 128 plus the signal.
     - ``Stop`` tests
   * - The plan has a standalone deck and the same deck under signoff share one cache key. They did not: the kit file gave ``.lib ... sky130.lib.spice tt`` while signoff's header lists the library's includes, so a signoff run after ``farwire study`` found 0 of 35 decks cached.
     - minor
     - The kit file holds the model lines of signoff's header for each process, the standalone header adds signoff's seed, temperature and supply lines byte for byte, and every deck holds its header inline instead of including a file.
     - ``StudyRun.StandaloneAndSignoffDecksShareTheCacheKey`` against signoff's own headers in ``tests/fixtures/signoff/``

Liberty for the sky130A drivers and lanes
-----------------------------------------

What the build of the first library found.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Yosys's ``abc -liberty`` refuses a library of an inverter and a mux2 ("Library with only 2 cell classes cannot be used") and crashes with a buffer but no two-input gate, so the mapping bench could never pass on a driver library.
     - serious
     - The bench maps by function, as ``dfflibmap`` maps flip-flops: each cell's Liberty function is evaluated on every input vector and matched to Yosys's internal gates, least area first, and ``techmap`` puts the cells in. A gate with no cell stays unmapped and is counted.
     - spec ``unmapped_cells`` and ``mapped_cells`` of ``signoff/sky130.toml``; ``Mapping.*`` tests
   * - Splitting both indexes at every missed centre grew inv_2 from 8 by 8 to 18 by 21 (1682 transients).
     - minor
     - The second differences of the neighbouring grid points estimate each index's share of the miss, and only the index that explains it is split (15 by 16, 1018 transients). Both are split where neither does alone.
     - ``CharGrid.SplitsTheAxisThatCurves``; the worst centre of every cell in ``char_CORNER.toml``
   * - The slew index must reach the slowest far-end slew of all the kit's lanes, but the CI sample holds three of the 48 lanes.
     - serious
     - Every run first simulates each lane of the kit once, at 1.5 ns in and the largest pin load, and sets the slew index to 1.1 times the slowest far-end slew, rounded up (2.8 ns on sky130A, from fw_inv_2_serp2880 at 2.48 ns). The pin capacitance of every driver sets the lanes' load index the same way. The pass now runs only the longest serpentine lane of each driver, which gives the same slowest lane and slew (row of the benchmark under the repairs below).
     - the index ranges in ``char_CORNER.toml``; signoff's arcs check between grid points
   * - Own inverters and lanes have no layout, so they have no true area, and an area of 0 would make synthesis prefer them.
     - minor
     - They are written ``dont_use`` with area 0, and the mapping bench fails if a ``dont_use`` cell is used.
     - ``Mapping.GoodLibrary``
   * - Pin capacitance and the delay measurement are compared by signoff only roughly (capacitance within 1.35) or not at all for our own deck conventions.
     - minor
     - A hand check of each deck: a 10 fF capacitor reads 10 fF within 0.5%, and an RC cell of 110 ps reads ln 2 RC and ln 4 RC within 1% on both edges.
     - ``CharDecks.PinCapacitanceOfACapacitor``, ``CharDecks.DelayAndSlewOfAnRcCell``

The characterisation as built had the review of one fresh reader, who got the requirements, the plan and the seven changes above, and ran the binary on copies. At tt, ss and ff every table point settled, every lane's far-end slew stayed inside the slew index, and signoff passed the CI sample and, in a scratch configuration, all 56 cells at tt. What it found:

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The function reader bound ^ looser than &, so A&B^C at A=0 B=0 C=1 gave 1 where Liberty gives 0, with an arc Liberty's function does not have. No driver uses ^ yet.
     - minor
     - ^ binds tighter than &, as in Liberty, the Verilog writer and the mapping bench.
     - ``CharLogic.XorBindsTighterThanAnd``
   * - With ``--grid 2`` the refinement split every slew interval each round while slew explained about 1% of each miss, passed 24 points and stopped the whole run, writing nothing.
     - minor
     - An index is split where it explains a quarter of the miss or more, and the one that explains more where neither does. A cell that passes 24 points or 6 rounds is left out of the library with its worst centre, and the others are written.
     - ``CharGrid.SplitsOnlyAnAxisWithAUsefulShare``, ``CharGrid.RefinementSettlesOnASmoothTableAndNotOnAStep``, ``Char.LeftOutCellIsNotWritten``
   * - The rise and fall pin capacitances come out equal within 0.1% (inv_2 A 4.113 and 4.110 fF against the kit's 4.642 and 4.276 fF).
     - minor
     - None. The charge is taken over the ramp only, as the definition says, and over a full slow swing the charge that goes in on the rising edge comes out on the falling one. Signoff's comparison within 1.35 holds.
     - ``CharDecks.PinCapacitanceOfACapacitor``; signoff's arcs check
   * - The picks of the slowest side state, the slowest lane slew, the largest input capacitance and the longest line, the rounding and the stop time had no test.
     - minor
     - They are separate functions with tests in both orders and by hand.
     - ``CharRanges.*``, ``CharGrid.RoundUpToTwoDigits``
   * - buf_16's tables lie 17 to 42% below the kit's, so a library holding it has a kit-table median near 29% on that cell alone (11.7% over all 56 cells at tt).
     - minor
     - None yet. buf_16 is not in the CI sample and stands on ``signoff/pending``. The kit's netlist is plain and its tables are not, and a 16x buffer carries the most wiring of the three drivers.
     - pending ``farwire:cell:sky130_fd_sc_hd__buf_16``

Power on sky130A
----------------

What the build of the power tables found.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The written energies have no second measurement, so a load counted twice (a fault of 16.2 fJ on each edge of a 10 fF output) would pass every other check; signoff compares energy only within a factor of 1.35.
     - serious
     - A separate deck integrates v i of the supplies and the charge into a probed load at every point of every internal and hidden table, and a bench holds each arc class to max(5%, 1 fJ). On a switch inverter with 5 fF inside and 10 fF outside both give 32.4 fJ on the rising edge and -16.2 fJ on the falling edge by hand, under the convention of the repairs below.
     - spec ``vi_internal_rise``, ``vi_internal_fall``, ``vi_hidden_rise``, ``vi_hidden_fall``; fault ``load_energy_twice``; ``CharDecks.InternalEnergyOfASwitchInverterByHand``
   * - The planted fault changes only the bookkeeping, but the bench reads the library that CI wrote before the fault was planted.
     - serious
     - The fault's build rebuilds farwire in signoff's copy and writes the CI sample again with it (``scripts/fault-char``); the decks come from the copied cache.
     - faults check of ``signoff/sky130.toml``
   * - ``find at`` the last time point of a transient is out of ngspice's interval, so the supply current after the edge could not be read.
     - minor
     - The current after the edge is read one maximum step before the end.
     - every arc deck
   * - OpenSTA takes no input activity without a clock, caps a density at one over the slew without a word, and books the switching power of a net to the instance that drives it, so the lane's input net belongs to no instance.
     - minor
     - The bench gives the input a density, reads back the output pin's activity and fails unless it is two transitions a period at duty 0.5, and compares the lane instance's power (internal, its output net's switching, leakage) with the lane's own supply power in ngspice.
     - spec ``lane_power``; ``StaLanePower`` tests
   * - A side state that gives a lower energy than the slowest one would make the written energy of an arc depend on which state is simulated.
     - minor
     - Each arc's ``internal_power`` carries the ``when`` of its side states and holds the largest energy over them, which the v i bench takes the same way.
     - ``CharRanges.SlowestSideStatePerEntry``; spec rows of the v i bench

Repairs to the characteriser
----------------------------

These faults were found in the landed sky130A library by running it with a new user's inputs. Each row's test fails on the landed code and passes on the repair.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - ``farwire char --cells sky130_fd_sc_hd__inv_2 --max-rounds 1`` printed that inv_2 was left out, exited 0 and wrote a Liberty file with no cell in it.
     - serious
     - A run that would write no cell fails with the reason of every cell, and writes nothing. A run that leaves some cells out writes the others, lists each left-out cell with its reason and measured miss on stderr, and records it in ``char_CORNER.toml``.
     - ``Char.RerunsIntoOneFolder``, ``Char.LeftOutCellIsNotWritten``
   * - Rerun into the same ``--out`` folder, a run that left a cell out kept the earlier run's netlist and Verilog of that cell beside the new library.
     - minor
     - The corner's result is written into a staging folder and swapped in whole, and netlists and models of cells that no finished result of the folder holds are removed.
     - ``Char.RerunsIntoOneFolder``, ``CharOutputs.WrittenCellsOfFinishedResultsOnly``
   * - A run that failed (a failed ngspice run, an unparsed result) left the earlier Liberty, netlists, Verilog and summary as they were, so the folder looked like a finished result of the current inputs.
     - serious
     - The earlier result is moved whole into ``earlier/CORNER/``, and ``char_CORNER.toml`` says ``status = "failed"`` with the error. Nothing of it is lost, and signoff finds no library where a stale one stood. A finished run replaces both.
     - ``Char.RerunsIntoOneFolder`` (no cell written, then a planted failing ngspice), ``CharOutputs.GarbledSummaryFails``
   * - sky130_fd_sc_hd__buf_16 reads 29.2% below the kit's tables (median of 360 delays and slews at tt_025C_1v80, signoff's reference item on the cell alone, farwire at 8998737), against 25% for plain netlists. The kit layout runs its output and internal node in li1 to a pin at the cell's edge, which the plain netlist lacks.
     - serious
     - buf_16 carries a ``left_out`` reason with that figure in the kit file, so it and its six lanes, whose driver is the same plain netlist, stay out of every library and stand on ``signoff/pending``. It still sets the index ranges, as a receiver the kit offers. It returns with the kit drivers characterised on their extracted layout.
     - ``CharOutputs.LeftOutDriverTakesItsLanes``, ``CharOutputs.EmptyLeftOutReasonFails``; pending ``farwire:cell:sky130_fd_sc_hd__buf_16``
   * - The kit loader took any number where it read one. A negative lane length failed only as "ladder name 'fw_inv_2_serp-960_line' is not a SPICE name", and a negative device length only as ngspice errors inside five decks.
     - minor
     - Every number of a kit file is checked where it is read, and a bad one is an error that names the file, the line and the key. Lengths, widths, supplies, sheet resistance, the estimates, drive_ohm and fastest_slew_ns must be greater than zero, temperatures above -273.15 C and at most 200 C, and eps_r at least 1. Every number must be finite, so tc1 and tc2 may be negative but not nan. Study widths and the sweep are whole numbers because each ring inverter is built from that many fingers, and the sweep holds 3 to 1000 widths. Own widths are whole numbers of fingers, stages is an odd integer from 3 to 99 and grid_points an integer from 2 to 24. The fit lists hold three values or more and the other lists at least one. The supply names must hold the power, ground and well nets, and a string where a number belongs fails too.
     - ``KitLimits.LengthsAndWidthsAboveZero``, ``KitLimits.NegativeDeviceLengthFailsInTheKit``, ``KitLimits.NegativeLaneLengthFailsInTheKit``, ``KitLimits.StudyWidthsAreWholeNumbers``, ``KitLimits.OwnWidthsAreWholeFingers``, ``KitLimits.SweepHoldsThreeToAThousandWidths``, ``KitLimits.SuppliesAboveZero``, ``KitLimits.DeviceFiguresAboveZero``, ``KitLimits.TemperaturesAboveAbsoluteZeroAndAtMost200C``, ``KitLimits.PermittivityAtLeastOne``, ``KitLimits.TemperatureCoefficientsFiniteAndOfEitherSign``, ``KitLimits.StagesOddFrom3To99``, ``KitLimits.GridPointsFrom2To24``, ``KitLimits.ListSizes``, ``KitLimits.SupplyNamesHoldPowerGroundAndWells``, ``KitLimits.WrongTypeNamesFileLineAndKey``, ``KitLimits.MissingNumberNamesItsTable``
   * - A failure that never reached ngspice was reported as "N of N ngspice runs failed", with the ``.spiceinit`` hint under every run (31 lines for an ``--out`` below a file). A corrupt cache entry failed the run in the same way, and a deck template that had lost its ``.end`` failed every deck in ngspice (157 lines) without naming the template.
     - minor
     - The pool makes the run and cache folders before any job starts and gives each set-up failure one line with its path, the system's reason and the number of jobs it stopped. The count line counts only runs that started ngspice, and the hint is given only to a job that writes or copies a ``.spiceinit``. A cache entry that does not parse is one warning on stderr and a miss, and the new result replaces it by a rename. ``render_file`` checks each template once for cut placeholders, and a template with a dot statement outside a subcircuit is a deck that needs a ``*`` title line, an ``.endc`` for every ``.control`` and ``.end`` as its last statement.
     - ``SpicePool.RunRootThatCannotBeMadeIsOneLine``, ``SpicePool.SetUpFailureOfEveryJobIsOneLine``, ``SpicePool.SpiceinitHintOnlyForJobsThatCarryOne``, ``SpicePool.CorruptCacheEntryIsSimulatedAgain``, ``SpiceRender.TruncatedTemplateIsNamedOnce``, ``SpiceRender.DeckTemplateRules``, ``SpiceRender.ProjectTemplatesPassTheCheck``, ``SpiceRender.ChangedTemplateIsCheckedAgain``, ``SpiceCache.GarbledCacheFileFails``, ``IhpNgspice.RunFolderHoldsSpiceinitAndRunsWithoutItFail``
   * - ``scripts/bench-char`` is meant to time inv_2 on a 7 by 7 grid without refinement, but ``--no-refine`` still simulated the 36 centres, and the index pass simulated every lane of the kit first (78 decks). At commit 8998737 a run with a 2 by 2 grid took 47.4 s of child CPU in 92 decks, 88 of them for pin capacitance and the index.
     - minor
     - With ``--no-refine`` no centre is simulated and the worst centre is reported as not measured. The index pass simulates only the longest serpentine lane of each driver, in every arc and side state (13 decks). At tt_025C_1v80 it finds fw_inv_2_serp2880 at 2.48039 ns and a slew index to 2.8 ns, exactly as the pass over all 78 decks did, and on every driver the longest serpentine lane was its slowest lane (``farwire char --kit sky130A --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_2 --grid 2 --no-refine --jobs 2`` with a cold cache, at commit 8998737 with a local print of each lane's slew and at commit 7bfb9bb). ``farwire char`` now prints the processes, transients and CPU time of each pass. ``scripts/bench-char`` at commit 836d584 took 5.6 s wall and 16.8 s CPU on 8 cores at a load average of 5.5 from other work, in 31 ngspice processes and 144 transients, shared as follows: pin capacitance 38%, index 34%, the grid 22%, leakage 1%.
     - ``CharRanges.ReachLanesLongestSerpentineWhateverTheOrder``, ``CharRanges.ReachLanesOfADriverWithOnlyCombLanesFail``, ``CharGrid.NoCentrePointWithoutRefinement``, ``Char.NoRefineSimulatesNoCentre``, ``CharPasses.AllCachedCountsNoProcesses``, ``CharPasses.UnreapedChildFails``
   * - The internal energy took C VDD^2 of the load off a rising output and nothing off a falling one. That adds up over a cycle but not on each edge. The specification takes the stored C VDD^2 / 2 off every edge, as the kit's tables do (inv_2 at 0.331 pF and 1.5 ns has a fall_power of -0.540 pJ against C VDD^2 / 2 = 0.537 pJ). The written rising value was therefore the planted fault's ("load energy subtracted twice"), and the falling one was C VDD^2 / 2 too high. For inv_2 at 0.2 ns and 100 fF the library held 10.2 and -3.0 fJ against 172.2 and -165.0 fJ by hand. The v i deck also took the load's C VDD^2 / 2 from the load index, besides integrating v(out) i(out), so its load term was not a measurement.
     - serious
     - ``internal_energy`` takes C VDD^2 / 2 of the load index off every edge where the output moves, rising and falling (parameter ``output_moves``), and nothing off a hidden edge. The leakage over the window is still taken off. The v i deck integrates i(vprobe) into its load capacitor over the same window and takes half the magnitude of that charge times VDD off each moving edge, so its load term is measured. It no longer integrates v(out) i(out). The planted fault now takes C VDD^2 / 2 off a second time on both edges. On the CI sample the v i check gives 0.046, 0.336, 0.012 and 0.014 of the bound for internal rise and fall and hidden rise and fall, against 0.639, 0.407, 0.012 and 0.014 in the power report of commit 84cdc54. With the fault planted, internal rise and fall reach 19.7 and 196 times the bound. OpenSTA's lane power is unchanged (0.056%), because the sum over a cycle is unchanged.
     - ``Energy.KitInverterRiseAndFallByHand``, ``Energy.RisingAndFallingBookkeepingByHand``, ``Energy.PowerDeckAgreesOnAnIdealLoad``, ``Energy.HiddenEdgeTakesNoLoadEnergyOff``, ``CharDecks.InternalEnergyOfASwitchInverterByHand``; spec ``vi_internal_rise``, ``vi_internal_fall``, ``vi_hidden_rise``, ``vi_hidden_fall``, ``lane_power``; fault ``load_energy_twice``

The three-state cells on sky130A
--------------------------------

These rows close the findings of the third review that the sky130A bus library builds, and add what its first runs showed. Figures are from ``farwire all runs/ci.toml`` and ``signoff run signoff/sky130_bus.toml`` at tt_025C_1v80 on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Review row 14: the release configurations would judge the three-state cells without the -C_Z fixture, about 2.1 ns too slow on bus_lane0.
     - serious
     - The bus cells are written to a library of their own (``bus`` in ``runs/release.toml``, ``ci_bus`` in ``runs/ci.toml``), judged by the bus configurations with the fixture. The release configuration ``sky130_bus_release`` is not written yet, like every release configuration.
     - ``signoff run signoff/sky130_bus.toml``; pending ``farwire:signoff:sky130_release``
   * - Review row 16: ``differs`` drops signoff's capacitance comparison for every pin of the bus cells, so a doubled TE_B capacitance would ship unseen.
     - minor
     - Tried with the fixture, signoff's capacitance items of A and TE_B pass (36 of 36 arcs items without ``differs``), so no ``differs`` is set and signoff keeps comparing them within its factor of 1.35. It compares no output's capacitance. ``farwire cap-check`` measures Z with the driver off, A and TE_B of every three-state cell in a second deck (AC points on a bias sweep, integrated over the swing) and holds them to 5%. The bus sample reads 2.9% on Z (ebufn_2 falling, 3.022 against 3.112 fF) and 0.43% on the inputs.
     - spec rows ``cz_second_deck``, ``inputs_second_deck``; ``CapCheck.*``, ``AcDeck.PlainCapacitorByHand``
   * - Review row 19: the bus samples add transients and CI time on 2 cores.
     - serious
     - The bus sample is two cells (1534 transients). The index pass grows by one lane deck, and the slew index reaching 5.1 ns changes every sky130A grid. CI's 2-core time is measured at the landing and given in the README.
     - ``.ci/run`` stage times on a 2-core run
   * - Review row 20: the bus library offers no plain cell, so bus4 cannot be mapped onto it.
     - serious
     - The bus libraries map ``synth/tribus4.v``, four tri-state drivers on one net, and each enable lands on TE_B with no cell between (``scripts/bench-map --design tribus4``).
     - spec rows ``bus_unmapped_cells``, ``bus_mapped_cells``, ``bus_enables_on_te_b``; ``Mapping.Bus.*``
   * - Review row 21: bus_lane0's far-end slew lay above the slew index.
     - serious
     - The index pass takes in the longest serpentine lane of every driver, ebufn_2's included, so the top of every sky130A library's slew index is 5.1 ns. The receiver and the timed path come with bus_lane0.
     - the run summary's ``slowest_lane``; pending ``farwire:proof:timed-paths``
   * - Review row 24: a -C_Z fixture leaves an unloaded far end at about 12 fF less 247 fF behind 257 ohm.
     - serious
     - Tried first, as the review asked. signoff's arcs (32 of 32, enable arcs from the other rail included), liberty and reference items pass with the fixture, because every index point holds C_Z plus at least 1 fF. Its logic check loads Z with 2 fF, below C_Z, so the net load outside the cell is negative, and ngspice diverges and stops with "Timestep too small" on both cells (with the kit's 2.754 fF in the fixture the ebufn_2 deck ran into signoff's 30-minute time-out). The convention stands. The item is pending with a reason that starts with ``tool:``, and ``farwire logic-check`` stands in for it.
     - pending ``sky130_bus:logic``; spec rows ``bus_logic_liberty``, ``bus_logic_verilog``, ``bus_logic_states``; ``LogicCheck.*``
   * - The planted fault ``ebufn_enable_inverted`` needs an item that sees the three-state sense, and signoff's logic check cannot run on the bus cells.
     - serious
     - The fault fails our own spec row ``bus_logic_liberty`` (every state of both cells disagrees). signoff's liberty item does not see it, since the function and the senses stay consistent with each other.
     - faults check of ``signoff run signoff/sky130_bus.toml``
   * - Review row 27: a bus lane's outside-load range was not set.
     - minor
     - A three-state table runs from C_Z plus 1 fF to C_Z plus 150 fF for a bus lane and C_Z plus 400 fF for the kit ebufn_2. The simulated points are the outside loads, at least 1 fF, so none can be negative. ``outside_load``, which refuses an index at or below C_Z, is the conversion for readers of the written tables (the bus power check to come); nothing in the characteriser calls it yet.
     - ``ZCapacitance.OutsideLoadJustAboveZ``
   * - Review row 30: our ebufn_2 tables read faster than the kit's, which come from the layout.
     - minor
     - Expected, and inside the 25% bound for plain netlists: the reference median of the bus sample is 14.7%. The Liberty report gives the median with and without the C_Z shift.
     - ``reference`` of ``signoff run signoff/sky130_bus.toml``; ``doc/reports/liberty_sky130A.md``
   * - The two edges of ebufn_2's C_Z differ by 5% on its plain netlist (3.175 fF rising, 3.022 fF falling), past the 2% that lets one value be written.
     - minor
     - Each edge's tables are offset by its own C_Z. The fixture is one capacitor at the mean of the two, 0.077 fF off each edge, and signoff's arcs pass on both edges, so the cell is not a miss.
     - ``ZCapacitance.KitDriverAsMeasuredDiffersByMoreThanTwoPercent``; ``arcs`` of ``signoff run signoff/sky130_bus.toml``
   * - A fixture value that no longer matches the written C_Z would shift every signoff point of a lane by the difference, without a word.
     - minor
     - ``scripts/check-fixtures`` holds each fixture of the configuration against the mean of the written edges, to 0.1%, after ``make run``.
     - ``Fixtures.Sky130Bus``, ``Fixtures.Inside``, ``Fixtures.Fails.*``
   * - C_Z taken over the 2.5 ns ramp alone, as input pins are, reads a lane 8.4% low, because the far part of the line charges about RC/3 after the ramp.
     - serious
     - The Z deck integrates the charge until the line has settled (ten Elmore time constants after the ramp). The lane reads 247.24 fF against 244.11 fF of C'L plus 3.10 fF of the driver.
     - spec row ``lane_cz_by_hand`` (0.045%)
   * - signoff does not simulate disable arcs, and a slow TE_B edge turns the output stage off before TE_B reaches its threshold.
     - minor
     - The disable delay runs from TE_B's threshold to the moment the current into Z, held at mid-swing, has fallen to a tenth. It may be negative, and is read as any finite number. One point is read by hand off its waveform.
     - ``ThreeStateArcs.DisablePointMayBeNegativeButNotGarbled``, ``Char.ThreeStateByHand``
   * - An enable arc's delay rests on a hold that lets Z go just before the edge; a hold left on, or the wrong starting rail, would still print a number.
     - minor
     - One enable point is read by hand off its written waveform and must equal the printed delay to 0.2 ps and the Liberty's entry to 0.1% (38.49 ps, Z rising from 0 V at 10 ps and 1 fF outside).
     - ``Char.ThreeStateByHand``; enable arcs of ``arcs`` in ``signoff run signoff/sky130_bus.toml``

Review of the three-state cells as built
----------------------------------------

The build changed the plan in five places: signoff's logic item stands on the pending list with ``farwire logic-check`` in its place, no ``differs`` is set, disable arcs have a measurement of our own, each edge of ebufn_2 keeps its own C_Z, and the CI sample is ``ci_bus``. One fresh reviewer got the requirements, the plan, the earlier reviews and the landed code, and ran ngspice and OpenSTA on copies of the decks and the written library.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The disable arcs' scalar zero transitions enter OpenSTA's least slew at Z. Behind fw_ebufn_2_serp2880, inv_2's min delay was 11.4 ps instead of 140.6 ps, and the min path 12% fast.
     - serious
     - A disable arc is written with its enable arc's transition tables, so it never lowers Z's slew. The model keeps no transition of its own on a disable arc, and the reader leaves the written ones with the enable arc.
     - ``LibertyWriter.ThreeStateGroupsAsWritten``, ``LibertyReader.DisableTransitionsAreScalarZeros``, ``ThreeState.StaReadsTheLibrary``
   * - On a lane the disable current is read at the far end, so the delay is mostly the line draining into the held node (676.5 against the driver's own 32.7 ps at 10 ps).
     - minor
     - None in the measurement: the far end is the lane's output pin, and the line stops carrying the drive only then. The README says what the figure holds.
     - README, section "Three-state cells"
   * - The fixture at the mean of ebufn_2's two edges is 0.0765 fF off each. At 5.1 ns and 1 fF outside the enable rise moves 9.8 ps, 72% of signoff's 13.7 ps bound at that point, and the characteriser's own centre check allows 80% of its bound, so one between-point of signoff could miss at another corner.
     - serious
     - Not fixed. signoff passes all arcs items at tt_025C_1v80, so the single fixture serves both edges there, and the cell is not listed as a miss. The release corners are judged by ``sky130_bus_release``, which is not built yet. Where it misses, ebufn_2 is left out there and listed with its error.
     - ``arcs`` of ``signoff run signoff/sky130_bus.toml``; pending ``farwire:signoff:sky130_bus_release``
   * - OpenSTA takes a driver pin's rise capacitance for rising arcs and its fall capacitance for falling ones (7.38 and 7.22 fF with one inv_2), so each edge's table is read at its own load.
     - none
     - Nothing to fix. It confirms that each edge's tables are offset by that edge's C_Z.
     - an OpenSTA run on the bus sample with one inv_2
   * - A user who reads the kit's library beside ours gets mixed models without a warning, because both name sky130_fd_sc_hd__ebufn_2 (the CI library's inv_2 and mux2_4 likewise). OpenSTA names the first library and times with the last.
     - serious
     - The kit cells keep the kit's names, because signoff's reference item compares them with the kit's tables by name. The README says to read a farwire library in place of the kit's for those cells, never beside it. Names of our own for the written kit cells are left to the plan.
     - README, section "Three-state cells"
   * - Two lanes on one bus net are looked up at 499 fF against an index top of 397 fF, and OpenSTA extrapolates without a word.
     - serious
     - Every output now carries ``max_capacitance``, the top of its load index, so OpenSTA reports the violation. The index itself stays at 150 fF of pins outside the lane, as the plan sets it.
     - ``LibertyWriter.MaxCapacitanceOfAnOutput``
   * - The enable deck starts an internal node (a_320_309#) at 0.48 V where signoff's starts at 0.71 V, so at 3.6 ns and 5.54 fF the delay is 1.7% and the slew 3.6% (of a 5% bound) off signoff's.
     - minor
     - The enable decks now start as signoff's do: an operating point with Z floating, a pull to the rail for 1.5 ns and ten Elmore time constants of a lane's line, then release. At that point the table gives 580.1 ps and 477.5 ps against signoff's 582.1 and 480.8 ps, and every enable item of both cells lies within 0.7% of signoff's (fw_ebufn_2_serp2880 rising at 10 ps: 2151 against 2157 ps).
     - ``arcs`` of ``signoff run signoff/sky130_bus.toml``
   * - Nothing checked a disable figure a second time, so swapped disable edges (57 against -106 ps at 1.48 ns) would ship.
     - serious
     - One disable point (0 to Z at 10 ps) is read by hand off its waveform and held against the printed delay and the Liberty's cell_rise entry. The 1 to Z entry is 4.9 ps away at that point, so a swap fails it.
     - ``Char.ThreeStateByHand``
   * - The pending row and the README gave the wrong cause for the logic failure. signoff loads Z with 2 fF, not nothing, and ebufn_2 diverges while driven.
     - minor
     - Both now give the cause: the 2 fF load cannot be raised above C_Z, so the net outside load is negative.
     - pending ``sky130_bus:logic``
   * - The failing logic item costs about 8 minutes of every CI run, and with another C_Z it could run into the 30-minute time-out.
     - serious
     - Measured with ``taskset -c 0,1`` at the landing, and the README gives that figure with the 8-core one. The time-out case needs a fixture that cancels Z's own capacitance exactly, which our measured C_Z does not.
     - ``.ci/run`` stage times on a 2-core run
   * - The whole-run report cited for the bus configuration came from before the rename and with ``differs`` set.
     - minor
     - The configuration as landed was run whole, and the Liberty report cites that run.
     - ``doc/reports/liberty_sky130A.md``
   * - ``outside_load`` is called only by tests, although a row cited it as the guard against a negative outside load.
     - minor
     - The row now says that the simulated points are outside loads of at least 1 fF, and that ``outside_load`` is the conversion for readers of the written tables.
     - ``ZCapacitance.OutsideLoadJustAboveZ``

Repairs to the bus library
--------------------------

These rows close the fourth review's findings on the landed sky130A bus library (rows 31 to 33 and 35 of the design review document, section "Fourth review: the bus lane on a shared net, disable arcs and the 2-core budget") and the cases left by the earlier repairs. Figures are from ``farwire all runs/ci.toml``, ``signoff run signoff/sky130_bus.toml`` and ``signoff run signoff/sky130.toml`` at tt_025C_1v80 on 2026-12-23, and from ``farwire char --name release`` and ``--name bus`` on the cells that ``runs/release.toml`` lists, with a cold cache.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Two fw_ebufn_2_serp2880 lanes and one inv_2 on one net put 499 fF on it against a ``max_capacitance`` of 397 fF, and OpenSTA extrapolated. A 0.96 mm lane beside a 2.88 mm one is 482 fF against 319 fF.
     - serious
     - The kit file gains ``bus_lanes = 2``. Every bus lane's largest outside load is ``bus_lanes - 1`` times the largest C_Z of the kit's longest bus lanes plus the 150 fF of pins, rounded up to two digits: 400 fF, and 647.2 fF with the lane's own C_Z. The longest serpentine bus lane's C_Z is measured in the pin capacitance pass whichever cells are asked for. On the two-lane net OpenSTA now reports no violation, and its A to Z delay lies 1.6% (rising) and 4.69% (falling) above ngspice on the same net.
     - ``two_lane_bus`` and ``two_lane_bus_max_cap`` of ``signoff/sky130_bus.toml``; ``CharRanges.BusLoadsLargestWhateverTheOrder``, ``KitLimits.BusLanes*``
   * - The falling edge of the two-lane net sits 0.31% inside its 5% bound. A table entry at the net total holds the second lane as one capacitor on Z, where most of its 247 fF sits behind the line's 2.57 kohm, so the table reads slow by 1.8% rising and 4.9% falling of the ngspice delay at that load.
     - minor
     - Not fixed, since a Liberty load is one capacitance. The bench prints both edges, and the README gives the cause. A bus of longer lanes, or a bound tighter than the specification's 5%, would miss.
     - ``TwoLaneDeck.NgspiceAgainstTheArcDeckAtTheNetTotal``; ``two_lane_bus``
   * - The driver plus SPEF form of a two-lane bus puts 644 fF on the kit ebufn_2, past its index top of 403 fF.
     - serious
     - The kit ebufn_2's largest outside load is ``bus_lanes`` times the longest line plus its own C_Z, plus the pins: 650 fF, and ``max_capacitance`` 653.0 fF. Four kit drivers on one 2.88 mm line with those pins (406 fF) lie inside as well. The README states the bus that the models cover.
     - ``CharRanges.BusLoadsLargestWhateverTheOrder``; the summary of ``farwire all runs/ci.toml`` (``bus_driver_load_max_F``); pending ``farwire:proof:timed-paths`` for the SPEF form
   * - The slew index follows the full bus: the slowest lane is now fw_ebufn_2_serp2880 at 7.66 ns at 1.5 ns in, and the index tops out at 8.5 ns where it stopped at 5.1. sky130_fd_sc_hd__inv_2's slow fall delays cross zero along a band that the grid must follow in both axes, and its grid would have passed 24 points, so the first run left it out of the CI library.
     - serious
     - An index may grow to 32 points. inv_2 settles at 22 by 25 points after 4 rounds with its worst centre at 77% of the bound. The CI sample went from 5556 to 8784 transients, the bus sample from 1534 to 2260, the release library at tt from 25690 to 32194 and the bus library to 4640.
     - ``farwire all runs/ci.toml`` (every CI cell written); ``arcs`` of ``signoff/sky130.toml`` (108 of 108) and ``signoff/sky130_bus.toml`` (36 of 36)
   * - No signoff item simulates a disable arc, and the one hand check read the characteriser's own waveform, so a wrong stimulus or definition could not fail.
     - serious
     - ``farwire disable-check`` runs a deck written apart from ``decks/`` (``tests/cases/disable/disable.sp``): its own ramp from the header's slew thresholds and derate, waveforms written by ngspice and the crossings found by the verb. It holds both edges of ebufn_2 at the first slew (29.58 and 34.46 ps against 29.51 and 34.43 ps written) and both edges of the lane at the top slew (131.4 and -322.1 ps against 131.8 and -322.0 ps) to max(2%, 1 ps). The worst point is 0.124 of its bound. A swapped edge reads 4.95 (ebufn_2) and 172 (lane) times the bound, a doubled delay 25 times.
     - ``disable_second_deck`` of ``signoff/sky130_bus.toml``; ``DisableCheck.*``
   * - Our 0 to Z delays on ebufn_2 fall with slew where the kit's rise, and nothing set the two side by side.
     - minor
     - The Liberty report sets our disable tables of ebufn_2 beside the kit's at each of the kit's slews, signed and per edge, with one sentence on each definition. The kit's values are read from its shipped Liberty for that comparison only.
     - ``LibertyReport.KitDisableTables*``, ``LibertyReport.Disable*ByHand``; ``doc/reports/liberty_sky130A.md``
   * - The chain report printed a fitted comb WG,opt of 188.23 um at 1.92 mm, far outside the 2 to 30 um swept.
     - minor
     - Where the fitted minimum lies outside the widths, the report says that none lies within them and gives the range.
     - ``LibertyReport.FittedMinimum*``, just inside and just outside each end
   * - Two lane lengths that round to the same micrometre gave two cells of one name.
     - minor
     - The kit loader refuses them at the second entry's line, naming both values. The rounding is one function that the lane names use too.
     - ``KitLimits.LaneLengthsNameDifferentLanes``
   * - The template check let through a deck cut before its first dot statement and a piece cut in the middle of a line with no placeholder.
     - minor
     - Every template must end with a newline, and a template with element lines outside a subcircuit must hold a dot statement. A piece must hold a subcircuit or a control command.
     - ``SpiceRender.ProjectDecksCutBeforeTheirFirstDotStatementFail``, ``SpiceRender.ProjectPieceCutInALineWithoutPlaceholderFails``
   * - The unit tests left their scratch folders in the temporary directory.
     - minor
     - The test program removes the folders that it made when it exits.
     - ``ScratchFolder.RemovedWhenTheProcessExits``; ``Scratch.NoFolderLeftAfterTheTests``

Repairs to CI's cost
--------------------

The first row closes row 34 of the design review document (section "Fourth review: the bus lane on a shared net, disable arcs and the 2-core budget"). The others are what the repairs found and what one fresh reviewer found in them. That reviewer got the requirements, the plan and the change, and ran the study, the ci and ci_bus libraries and ngspice decks at the commits before and after it on copies. Figures are from clean-clone runs of ``.ci/run`` with an empty HOME at commit 5ebeb46 (before) and 9a5e3fc (after) on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The plan's 2-core budget added up to 63.5 minutes once the ihp-sg13g2 libraries land, because a bus configuration's failing logic check holds both cores for about 8 minutes, and running the configurations side by side cannot hide that on 2 cores.
     - serious
     - ``farwire all`` prints the wall and CPU time of each part of the run list and each pass its wall time, and the README sets the 2-core parts before and after beside each other. Ring transients stop at the fifth rise (``autostop``), fault builds find the main build's objects, the grid's decks hold at least 24 points, pin capacitance takes one deck a cell with shorter transients, and the configurations run side by side. ``make test`` went from 43.2 to 29.9 minutes on 2 cores, 43.9 with 14 minutes for the ihp-sg13g2 libraries. No cell, corner, check or spec row was dropped and no tolerance changed.
     - ``.ci/run`` at 5ebeb46 and 9a5e3fc with ``taskset -c 0,1``, and at 9a5e3fc on 8 cores (13.6 minutes); the README's section "CI's cost"
   * - Every fault build of the first signoff configuration compiled every file again (305 s of sky130_study's faults on 2 cores). signoff runs a fault's build under ``LC_CTYPE=C.UTF-8``, and ccache hashes the locale variables into its keys.
     - serious
     - ``scripts/fault-build`` and the Makefile's build both run without the locale variables, so the fault build finds the main build's objects and compiles only the patched file.
     - sky130_study's faults took 59 s in the 9a5e3fc run on 2 cores, and both were caught. On copies the fault build got 41 of 41 cache hits with the repair and none without it.
   * - An ``alter`` that names no source (a slip in a template, or a pin name that cannot stand in ``@...[pwl]``) makes ngspice print an error and run on with the input at its old level. The pin capacitance decks now hold side inputs this way, and the log reader accepted such a run. A misspelt hold on mux2_4 read S 1% to 4% low.
     - minor
     - Any line of ngspice's log that begins with ``Error`` fails the run and names the deck and line. No log of a whole CI run holds one.
     - ``SpiceMeasure.AnyNgspiceErrorLineFails``; the pin and C_Z deck tests below fail on a misspelt source as well
   * - The test of the pin capacitance deck used plain capacitors, so it passed whatever level the other inputs were held at, and the C_Z deck with several states was tested only through hand-made values.
     - minor
     - A switch on the other input adds 20 fF to the measured pin, and that input is measured first so that its own fall would leave it low. The C_Z deck holds two states of different capacitance and reads each by its number.
     - ``CharDecks.PinDeckHoldsEachPinsState``, ``CharDecks.ZDeckReadsEachStateByNumber``; both fail when the held levels are swapped in ``held_inputs``
   * - Larger grid decks lengthen each round's tail. On 4 jobs the ci library took 204 s at the new commit against 200 s before, although its CPU fell by 10% when the same decks ran one at a time.
     - minor
     - None yet. On 2 cores, where the budget binds, the ci library went from 405 to 351 s, and on 8 cores CI ends with the bus configuration's signoff (490 s) well after the library (99 s). Starting the largest decks first would shorten the tail.
     - The README's section "CI's cost"
   * - The comment of the bus configuration's -C_Z fixtures quoted C_Z values that the library no longer writes (3.17517 and 3.0219 fF, now 3.17305 and 3.02331 fF). The fixture is 0.0115% from the written mean, inside its 0.1%.
     - minor
     - The comment no longer quotes figures and points to the check.
     - ``Fixtures.Sky130Bus``
   * - Our own checks (logic, the capacitance second deck and its AC deck, v i energy, lane power, the two-lane bus and disable arcs) sat in ``src/char`` beside the characteriser whose output they judge.
     - minor
     - They moved to ``src/proof`` in namespace ``farwire::proof``. Nothing in ``src/char`` includes them, the structure has no circle, and its one arrow that runs back up (the study's plots and tables) was there before.
     - the unit tests (550) and every planted fault, which still apply and are caught

Power of the sky130A bus lane
-----------------------------

The first row closes rows 13, 22 and 25 of the design review document for the bus library. The others are what the build found and what one fresh reviewer found in it. That reviewer got the requirements, the plan, its reviews and the change, and ran OpenSTA on the written bus library and ngspice on copies of its decks. Figures are from ``farwire all runs/ci.toml``, ``farwire energy-check`` and ``signoff run signoff/sky130_bus.toml`` at tt_025C_1v80 on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The bus library had no power groups. OpenSTA counts C_Z in its switching power, so a data or enable edge that took only the outside load off would count the lane's 247 fF line twice (800 fJ a cycle), and a disable edge that took anything off would take energy that never flowed.
     - serious
     - Data and enable edges take (C_Z of that edge + outside) VDD^2 / 2 off, disable edges nothing. The v i deck takes C_Z of the written Liberty off each edge that moves Z, and a missing or garbled C_Z fails it. TE_B's power is written under Z in two groups (when A, when !A), the enable giving one edge and the disable the other, as in the kit's ebufn_2. Worst of the six classes on the bus sample: 0.84 of the bound.
     - spec rows ``bus_vi_*`` of ``signoff/sky130_bus.toml``; ``Energy.BusLaneRiseFallAndHiddenByHand``, ``EnergyCheck.ZCapacitanceComesOffEachMovingEdgeByHand``, ``EnergyCheck.DisableEdgeTakesNothingOff``, ``ThreeStatePower.DisableEnergyTakesNoLoadOff``, ``ThreeStatePower.EnableGroupTakesTheLargestStateInBothOrders``
   * - A disable edge's energy at one load would not hold the whole table. On ebufn_2 the disable from 1 moves from -5.68 to -4.82 fJ over the load index, about the 1 fJ of the bound.
     - minor
     - The disable energy is measured on the whole grid (518 transients on the bus sample, 45 s CPU on 8 cores).
     - spec rows ``bus_vi_disable_rise`` and ``bus_vi_disable_fall``
   * - At a 10 ns period the lane's Z reaches only 1.63 V in each half period, and OpenSTA's switching power assumes full swings, so OpenSTA read 10.06% above ngspice for a reason the library cannot change.
     - serious
     - The bench runs at 20 ns (0.25%) and fails, as an error and not a figure, unless Z reaches within 2% of each rail.
     - spec row ``bus_lane_power_enabled``; ``BusLanePower.*``
   * - Hidden energy from a DC start, with Z floating at a leakage level (0.45 V), left the output stack's floating nodes where a toggling A never leaves them. The written cycle was 10.36 fJ against 8.94 to 10.95 fJ in periodic runs, and the disabled bench missed by 15.7%.
     - serious
     - The bus holds Z at each rail, as another driver on the net would, A makes a whole cycle before each measured edge, and both edges are written from the bus level whose cycle costs more (Z at 1, 10.9 against 10.0 fJ at 0.2 ns). Taking the larger of each edge instead mixes the levels and reads 12.0 fJ a cycle. The bench holds OpenSTA to the larger of the two ngspice powers (2.18%).
     - spec row ``bus_lane_power_disabled``; ``EnergyCheck.FloatingHiddenDeckAgreesWithAPeriodicRun``, ``EnergyCheck.CostlierBusLevelInBothOrders``, ``BusLanePowerDeck.DisabledLaneDrawsHiddenEnergyAndLeakage``
   * - In the v i deck the supply current before an edge, read from the transient after the whole cycle of A, held microamps of trap ringing (-0.87 uA against picoamps of leakage), which read the hidden rise 20 times its bound off. The first enable deck of the check read 2.8 uA on the ramp's first point in the same way.
     - minor
     - The floating decks take that current from a DC solution at the old input level, and the check's enable window opens 10 ps before the ramp.
     - ``EnergyCheck.FloatingHiddenDeckAgreesWithAPeriodicRun``, ``EnergyCheck.EnableDeckAgreesWithTheCharacteriser``
   * - The characteriser and the v i deck choose the bus level apart, per slew and per point. The two levels split the edges very differently (rise -0.36 against +0.94 fJ), so a flip at another corner would miss the 1 fJ bound by about 2.5 fJ. At tt both choose Z at 1 at every slew, by 0.6 to 1.3 fJ a cycle.
     - minor
     - None yet. Choosing the level once a cell and writing it where the check can read it back would close it, and the release corners are not built yet.
     - spec rows ``bus_vi_hidden_rise`` and ``bus_vi_hidden_fall`` at each corner a bus configuration runs
   * - OpenSTA gives Z the activity of its function whatever TE_B is, and books switching on every driver pin at the whole net's load. Unannotated, a disabled lane with A toggling books 44.49 uW against 0.50 to 0.55 uW in ngspice, and a second lane on a shared net books the net's 80.78 uW again.
     - serious
     - The Liberty cannot carry it. The README gives the annotation a flow must make (only the enabled driver's Z carries the net's activity), and the bench makes it. A two-lane power bench under that rule is not built, and stands on ``signoff/pending``.
     - the bench's activity check in ``sta/bus_lane_power.tcl``; ``signoff/pending``, row ``farwire:power:bus-net-activity``
   * - TE_B toggling with A held books nothing in OpenSTA (Z's density is zero and TE_B has no input-pin group), where ngspice draws about 7 fJ a TE_B cycle (0.35 uW at 20 ns).
     - minor
     - None yet. A group under TE_B for the edges that leave Z at its level, with the enable and disable groups reduced by the same amount, would book it. It stands on ``signoff/pending``.
     - ``signoff/pending``, row ``farwire:power:enable-toggle``
   * - Leakage in the floating states comes from a DC solution with Z at its leakage level (0.448 and 1.345 V), which a bus never holds. With Z held by the bus the cell draws 21.1 and 27.9 pW at 0 and 9.15 and 11.68 pW at 1, against the written 14.18 and 16.71 pW, while the hidden deck takes off leakage at the held level.
     - minor
     - None yet. These are picowatts, under 0.01% of the disabled bench's power. Taking floating leakage at both bus levels, as the hidden energy is taken, would make the two consistent.
     - the reviewer's decks; no test yet
   * - The enabled bench cannot see an internal-energy error (0.66 of 43.96 uW, so up to about 4 times passes 5%), and in the v i check the C_Z term cancels, since both sides read it from the Liberty.
     - minor
     - The README says which check holds what. Internal values rest on ``energy-check``, C_Z on ``cap-check`` (5%), and the line's energy on the bench.
     - spec rows ``bus_vi_*``, ``cz_second_deck`` and ``bus_lane_power_enabled``
   * - The report scripts said every library run was made with a cold cache on the cores of the machine that wrote the report.
     - minor
     - They print how many decks came from the cache, read from the run's ``char_CORNER.toml``, and no core count.
     - ``scripts/liberty-report`` and ``scripts/power-report``

Disable tables between their slews
----------------------------------

The first three rows are what the repair found. The others are what one fresh reviewer found in it. That reviewer got the requirements, the repair and the written bus sample, and ran the characteriser, the second deck and OpenSTA on copies. Figures are from ``farwire all runs/ci.toml``, ``farwire char --name bus`` on the cells that ``runs/release.toml`` lists at its three corners, and ``farwire disable-check`` with ``between`` points on both, on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - No disable centre was simulated. Disable rows filled the final grid's slews, so the lane's 1 to Z missed max(5%, 2 ps) between slews (3.87 of the bound at 4.82 ns).
     - serious
     - Disable tables have a slew index of their own, refined by a centre check in rounds of their own. The other tables keep the cell's grid, and every grid entry of the disable tables before the repair is unchanged.
     - spec row ``disable_between_slews``; ``CharGrid.SlewTablesSplitTheIntervalsThatMiss``, ``DisableCheck.Verb.between_thinned_lane``
   * - On ebufn_2's 1 to Z a shoulder in the current at a tenth makes it cross three times over less than 1 ps of slew near 33 ps. The first crossing jumps by 4 ps there, and the centre check still missed by 124% after 6 rounds.
     - serious
     - The time off is the ramp's start plus the time the current spends above a tenth, which equals the crossing where the current falls once and is continuous across the shoulder. The second deck reads its waves the same way, in code of its own.
     - ``ThreeStateArcs.DisableDeckTakesTheTimeAboveATenth``, ``DisableCheck.TimeAboveALevel``, ``DisableCheck.DelayOverAShoulderAtATenth``
   * - A lane's disable run lasts until its line settles (26 ns at 2.88 mm), and its step was a thousandth of that. fw_ebufn_2_comb1920 read 1.56 of the 2%/1 ps bound against the second deck at the first slew, and the comb lanes missed between slews by up to 2.5 of the bound.
     - serious
     - The disable decks step at most 1 ps. fw_ebufn_2_serp2880 then agrees with the second deck to 0.001 ps at its top slew.
     - spec row ``disable_second_deck``; ``disable-check`` between slews on the release bus library at tt_025C_1v80 (980 points, worst 0.86), ss_100C_1v60 (790, 0.82) and ff_n40C_1v95 (880, 0.63)
   * - At ss_100C_1v60 the lane's 1 to Z passes through zero in its last interval (+57 to -764 ps). A bound of 4% of the centre's 363 ps let the point at 0.3 of the interval miss 5% of its own value (1.007 of the bound).
     - serious
     - The centre bound of a slew table is taken at the smallest magnitude among the interval's ends and centre.
     - ``CharGrid.SlewTablesSplitTheIntervalsThatMiss``; the ss_100C_1v60 run above
   * - The shoulder lay 0.3 ps of slew apart in the two decks at a reltol of 1e-4, and they differed by up to 2 ps there, the whole floor.
     - minor
     - The disable decks run at a reltol of 1e-5. The worst point between slews on the bus sample is still on the shoulder, 0.86 of the bound.
     - spec row ``disable_between_slews``
   * - Between slews the check took 0.3, 0.5 and 0.7 of each interval, and the worst point on the shoulder lay at 0.41. The middle is the centre that the characteriser simulated.
     - minor
     - The check takes 0.3 to 0.7 in steps of 0.1 (270 points on the bus sample, 99 s on 2 cores).
     - spec row ``disable_between_slews``; ``DisableCheck.EntriesBetweenSlews``
   * - A cell left out after the round limit reports the disable index that the next round would have simulated.
     - minor
     - None. The grid of a cell left out after its rounds is reported the same way, and neither is written to the library.
     - the left-out reason in ``char_CORNER.toml``
