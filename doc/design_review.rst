Design review
=============

The plan was reviewed before design began by working concrete cases through
it. A second review of the plan added four cases (C1 to C4) after the first
lane was built, and a review of the first lane added sixteen more (L1 to L16).
A third review, of the drawn stage, training and the byte logic, added eleven
(M1 to M11), and a fourth, of the pipelined logic, the circuit repairs and the
crossed corners, added eight (N1 to N8). N9 came from a later report on the
ZQ documents. Each row below gives the failing case, its severity, the fix and
the test or run that covers it. A row name such as ``window_setup`` is a
sign-off row in ``signoff/eisq.toml``, judged at tt, ss and ff unless the row
says otherwise, and a logic case such as ``two_spans`` is a case of the logic
bench (``benches/logic.py``). A row that is missed has its entry in
``signoff/pending``. A case marked Open is not fixed yet, and its last column
names the entry in ``signoff/pending`` that stands for it, or says which test
is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ZQ rails at ff, because segments kept apart from the ZQ sub-legs give
       about 37 ohm with every sub-leg off, and a 5-bit code spans only 1.6
       times.
     - high
     - Every slice carries the ZQ sub-legs, the amplitude code moves whole
       slices, and the ZQ code is 6-bit linear over about 2.5 times.
     - The ``calib`` bench (ZQ logic on the zqcal transistors, then the
       driver's impedance at the codes found): ``zq_pullup``,
       ``zq_pulldown``, their mismatch rows over 8 samples and the trained
       code rows ``zq_trained_pullup_code`` and ``zq_trained_pulldown_code``.
   * - R2
     - A frozen receiver reads a constant stream and a checker that seeds
       itself from it reports no errors, so a closed channel trains.
     - high
     - Compare against the sequence sent, refuse a constant stream and count
       the bits compared.
     - ``tests/test_measure.py`` (the lane's bit compare) and the logic cases
       ``closed_channel``, ``stuck_zero``, ``stuck_one`` and
       ``word_limit_zero``, each ending in fail with its cause.
   * - R3
     - The strobe receiver shares the data VREF, so the VREF scan moves the
       strobe crossings and the slicer-clock duty leaves 45 to 55 %.
     - high
     - ``dqsrx`` compares DQS with its own RC-filtered mean.
     - The ``r3`` deck (``benches/r3.sp``): ``r3_duty_min``, ``r3_duty_max``
       and ``r3_instant_move``.
   * - R4
     - Majority voting with swapped inputs parks ZQ at an edge of the slicer's
       dead band, up to 9.4 % off for the pull-down.
     - medium
     - Find the trip code straight and swapped, and take the mean of the two
       codes.
     - Logic case ``zq_spare_offset`` (-30, 0 and +30 mV, codes within one
       step), the ZQ loop's own Icarus test (``tests/test_zq_loop.py``) and
       the zq mismatch rows.
   * - R5
     - A delay-only 5-bit strobe trim cannot centre the strobe at ff, and a
       scan of first and last passing codes can straddle a crossing.
     - high
     - Four coarse positions half a UI apart (``dqssel``) and a 7-bit fine
       delay (``dqsdly``). Keep the widest contiguous span with both edges in
       the scan.
     - The ``dqsdly`` deck rows and the logic case ``two_spans``.
   * - R6
     - Four dividers with a shared reset start in an undefined order, and bits
       0 and 4 swap.
     - high
     - One divider on ck0, resampled on ck90, ck180 and ck270, and the word
       captured once on ckw0.
     - The ``reset_sweep`` deck, 20 releases 100 ps apart:
       ``reset_sweep_order`` and ``reset_sweep_runs``.
   * - R7
     - CI time several times over its budget.
     - medium
     - Short benches, budgets per bench, no shared results.
     - Wall times of each bench and of the whole run in the README.
   * - R8
     - The driver and termination energy line was below its own floor.
     - low
     - The line is 10 pJ/bit within the same total.
     - Lane energy at tt, by supply (schematic, ``benches/lane.py``): 13.5
       pJ/bit in all, of which termination 8.0, DQ transmit 3.3, DQ receive
       0.4 and the strobe's share 1.8.
   * - C1
     - Coarse strobe centring runs before the equaliser search, so a channel
       that needs equalisation fails at the strobe step and the search never
       runs.
     - high
     - Run the equaliser and VREF search at every coarse position, and fail
       only after all are searched, with the equaliser cause.
     - Logic case ``closed_channel``, which fails only after every coarse
       position was searched, with the equaliser cause.
   * - C2
     - The fine scan starts inside the eye, so its early edge is never seen
       and no span has both edges in the scan.
     - high
     - Start the fine scan one coarse position before the first passing one,
       cyclically, with a fine range of one coarse step plus the eye width at
       ff.
     - Logic case ``adjacent_coarse_ff`` and the ``dqsdly_range`` row (at
       least 600 ps at ff).
   * - C3
     - Coarse positions 0 and 500 ps both pass, and training can lock one UI
       off with even bits in the odd slicer while PRBS reports no errors.
     - high
     - The rising strobe edge captures the even bits, and only latencies that
       keep that are accepted.
     - The lane's bit compare (``tests/test_measure.py``) and the logic case
       ``one_ui_off``.
   * - C4
     - OFFSET cannot be computed by the chip, and opposite offsets of the two
       slicers cancel in one VREF window.
     - medium
     - A VREF window per slicer and a writable expected-centre register.
     - Logic case ``opposite_offsets``.
   * - L1
     - The strobe launch path has 0.5 to 0.8 ns of delay that the DQ windows
       lack, so the sampling instant moves 0.82 UI against the data from ff to
       ss.
     - high
     - Each DQ takes its phases through a launch delay of the strobe's build.
     - The ``launch`` deck rows ``launch_sample_*`` and ``prbs_corners`` on
       trained codes.
   * - L2
     - The 6-bit fine delay reaches only 332 ps at ff, less than one coarse
       step plus the eye, and its rise and fall ranges differ by 39 ps at ss.
     - high
     - A 7-bit fine delay of at least 600 ps at ff, steps of at most 12 ps.
     - The ``dqsdly`` deck rows ``dqsdly_range``, ``dqsdly_step``,
       ``dqsdly_monotonic`` and ``dqsdly_rise_fall``.
   * - L3
     - Old charge in the phase-tap stacks spreads the falling edges at phase
       code 0 over 58 ps at ss.
     - medium
     - Stacks ordered window, code bit, run flag.
     - The ``phase_taps`` deck row ``fall_spread``.
   * - L4
     - The unit window holds its data only 120 ps at ff.
     - medium
     - Window phase chosen from the measured delays, 180 degrees after the
       divider phase.
     - The ``window`` deck rows ``window_setup`` and ``window_hold``.
   * - L5
     - The pull-down window leads the pull-up window at ss, about 12 mA
       through the pad on every falling edge.
     - medium
     - Equal opening stages and matched loads on both sides.
     - The ``handover`` deck rows ``handover_overlap_low`` and
       ``handover_overlap_high``.
   * - L6
     - VREF settles in 123 ns at ss after a step from code 63 to 0.
     - medium
     - A 1 pF output capacitor and wider tap switches, and the logic waits 150
       ns after a large change.
     - The ``vref_settle`` deck row ``vref_settle``.
   * - L7
     - The strobe receiver needs about 40 ns after a parked strobe, and the
       lane compared bits while its sampling clock still drifted.
     - medium
     - A smaller mean filter, no compare before 54 ns in the lane, and the
       logic toggles the strobe for 64 ns before any compare.
     - The ``dqsrx_park`` deck row ``dqsrx_park_settle`` and the lane's clock-
       drift check, which fails a run whose clock moves more than 5 ps.
   * - L8
     - The channel is 48 ohm and 1 ns only near 1 GHz, and its SPICE pulse was
       checked at the peak only.
     - medium
     - About 5.5 dB of the loss moved to the dielectric term, the channel
       built with scikit-rf.
     - ``tests/test_channel.py``: reflection, Zc and delay from 50 MHz to 2
       GHz, and the SPICE pulse against the FFT pulse over cursors -1 to +40.
   * - L9
     - The lane costs 28 CPU minutes a corner and CI 38 minutes.
     - medium
     - A 20 ps step limit, checked at tt, ss and ff, and the design-review
       sweeps as sign-off decks beside the lane.
     - Lane CPU time in the README from the lane runs, and CI's wall time.
   * - L10
     - The lane's compare applied the 254-bit bar itself.
     - low
     - A 127-bit floor, with the bar left to sign-off.
     - ``tests/test_measure.py``.
   * - L11
     - The ZQ step and span missed their budget slightly.
     - low
     - A base leg of weight 41 and resized legs.
     - The ``zq_impedance`` deck rows ``zq_step``, ``zq_span``,
       ``zq_code_low`` and ``zq_code_high``.
   * - L12
     - A launch delay shared by a byte drives more load than the strobe's.
     - high
     - A launch delay per DQ, and the strobe's chain with one buffer stage and
       a dummy divider.
     - The ``launch`` deck, with the lane's launch chain loaded as in the
       byte.
   * - L13
     - With the windows delayed and the serialisers on undelayed clocks, no
       window phase holds the data at both ss and ff.
     - medium
     - The divider, serialisers, wordreg and forwarded clock run on the
       delayed phases.
     - The ``window`` deck rows.
   * - L14
     - The lane cannot hold 12 CPU minutes, and it now also trains.
     - medium
     - Budgets of 20 CPU minutes for the lane and 3 for training.
     - Lane and training CPU time in the README.
   * - L15
     - The repaired phase taps advance every falling edge, so an isolated one
       is shortened.
     - medium
     - Run-1 tap legs small against the run-4 legs.
     - The ``phase_taps`` deck row ``single_one_advance``, and
       ``edge_shift_range`` in the ``model`` bench.
   * - L16
     - The fine scan can start inside the eye when two adjacent coarse
       positions pass.
     - medium
     - Coarse search at fine code 0, and the fine scan starts at the position
       before a passing one whose predecessor fails.
     - Logic case ``adjacent_coarse_ff``.
   * - M1
     - The lane costs 11 to 12.5 CPU s a UI and holds 5.1 GB. The bench's
       pulse phases and neighbour streams put about 11.5 breakpoints in every
       ns, and the first 54 ns only let the strobe receiver's mean settle from
       a table of levels.
     - high
     - Raised-cosine bench edges with the same half-way instants, the mean
       started at the level that a short dqsrx run finds, bits compared from
       18 ns, and drvout's segments drawn as one slice each.
     - The lane bench's CPU seconds and figures at tt, ss and ff in the whole
       CI run on commit 7917f54, the runs before and after each change in the
       design notes (Run time), and the edge comparison in the Transistor
       lane document (Bench sources).
   * - M2
     - drvout's output capacitance is 2.3 pF against 1.0 pF. The devices of a
       2.5 times ZQ span over four units give about 0.93 pF at tt before any
       wire.
     - high
     - Segments of two and four slices drawn as one slice with two or four
       times the legs. The row stays unmet and is recorded as out of reach.
     - The cap bench at tt, ss and ff (``drvout_output_cap``, unmet and out
       of reach with three records in ``signoff/attempts``) and the
       ``zq_impedance`` deck.
   * - M3
     - The byte logic maps to about 20,500 sky130hd cells and misses the 8 ns
       word clock at the slow corner by 10.5 ns. Its route does not finish in
       50 minutes.
     - high
     - A register stage on each failing path family, one continuous error
       and bit counter for the byte, no second copy of the send history, and
       a lower utilisation for the route. Every stage keeps each word of
       training where it was, so the trained codes do not move.
     - The flow bench in sign-off (rows ``flow_*``), the runs of ``make
       flow`` and the cells by module in the design notes (Byte logic), and
       ``make logic`` with the same trained codes at tt, ss and ff as the
       logic before.
   * - M4
     - The word logic stays unknown when rst_n is low from power-up, because
       the word-domain reset synchroniser needs a clock edge.
     - medium
     - The word synchroniser takes its reset from the serial synchroniser's
       output, which follows rst_n without a word-clock edge, and releases
       on the word clock.
     - The Icarus reset test runs from both starts (rst_n pulsed, and rst_n
       low from time zero) in ``make logic`` and in the sign-off row
       ``logic_reset``. ``tests/test_logic_rtl.py`` puts the word
       synchroniser back on rst_n in a copy and the start from time zero
       finds unknown outputs; the RTL before the fix left 13 outputs unknown
       from that start.
   * - M5
     - Handover leaves a gap (-22.6 to +3.2 ps of overlap) at ss, 1.71 V and
       0 C, inside the specified range but outside every sign-off corner.
     - medium
     - Close and open paths in which each side passes one PMOS-driven and one
       NMOS-driven transition. Tried as the fourth attempt (the close stage
       equal to the open stages, every slow node cut by the same inverter,
       opening path N P N P N P and closing path P N P N P N). It gave 15.6
       to 29.5 ps at tt, ss and ff and 8.6 to 28.8 ps over the supply and
       temperature points, but it broke single_one_advance (0.43 to 0.44
       against 0.4) and edge_shift_budget (79.1 against 80 ps), so it was
       not adopted.
     - ``handover_overlap_low_supply_temp`` and
       ``handover_overlap_high_supply_temp`` run the handover deck at 0 and
       105 C and 1.71 and 1.89 V at ss and ff in sign-off. ``signoff sim
       signoff/eisq.toml handover`` and ``phase_taps`` at tt, ss and ff and
       at those points on the working tree on top of commit 18d95cf
       (``signoff/attempts/handover_4_paired_window_edges.txt``). The four
       handover rows stay open, the nominal two out of reach with four
       records. The whole ``.ci/run`` on commit 14c2d4b ran the new rows
       (-15.2 to 43.9 ps). The lane at ss, 1.71 V and 0 C is in the lane
       document (Supply and temperature).
   * - M6
     - dqsdly's rise and fall ranges swap sign between ss and ff, because its
       load cell is an NMOS pass switch into an NMOS gate capacitor.
     - medium
     - A switched load through a transmission gate that both edges swing
       fully. Tried as the fourth attempt: 2.4 to 3.7 ps of rise and fall
       difference at tt, ss and ff, but the fine range grew 57 % from ff to
       ss (30 % before), which put the launch instants at ss outside their
       bands, so it was not adopted.
     - The dqsdly deck at tt, ss and ff on the working tree on top of commit
       2d2f3d6 (``signoff/attempts/dqsdly_4_transmission_gate.txt``).
       ``dqsdly_rise_fall`` stays open and out of reach with four records.
   * - M7
     - The launch rows are marked out of reach while their named remedy, a
       lighter fine step of dqsdly, is untried.
     - medium
     - Every dqsdly stage driver 1.25 % wider, so each fine step is about
       1.2 % lighter, with the DQ launch replica at code 108 on phases one
       position early. The lane, the window deck and the model build the
       same replica.
     - The launch deck at ff, tt and ss and at the four supply and
       temperature points (``signoff/attempts/launch_4_lighter_step_code_108_early.txt``,
       working tree on top of commit 2d2f3d6): all seven launch rows met and
       without out_of_reach, the two supply and temperature rows at fine
       codes 0 and 127 with less than 1 ps to spare. The whole ``.ci/run``
       on a clean clone of commit 14c2d4b gave the same launch figures, met
       the window rows (least setup 1.001 UI, least hold 1.208 UI) and ran
       the three lanes error-free with this replica.
   * - M8
     - zqcal's replica fingers (0.8 to 2.0 um) differ from the stage's (3.36
       to 4.03 um PMOS, 2.64 um NMOS). The worst mismatch samples give -4.78
       and -4.52 % against 3.5 %.
     - medium
     - The replica drawn from the stage's finger widths, with fewer fingers
       and its lengths trimmed to a fifth of the extracted unit. It tracks
       the stage within 0.4 % at tt, ss and ff, but alone the 30-sample
       sweep still missed 3.5 % in 12 samples, because the spare slicer's
       kickback leaves an offset that the swap does not reverse. A matched
       0.5 pF MIM capacitor on each slicer input holds that kickback.
     - The calib bench at tt, ss and ff and ``make calib-mc`` on the working
       tree on top of commit 267d89f for the replica alone
       (``signoff/attempts/zq_replica_fingers.txt``), and again with the
       capacitors on top of commit d479ce1
       (``signoff/attempts/zq_compare_kickback.txt``): every one of the 90
       samples within 3.5 % (-2.14 to +3.46 %), so ``calib-mismatch-30`` is
       closed.
   * - M9
     - The fault that must move a model row (the predrv lift-gate bit swap)
       was out of CI for time.
     - medium
     - The fault back in sign-off, in the time that M1 frees.
     - The ``[[fault]]`` ``predrv_lift_bit_swap`` on ``deemph_range`` in
       ``signoff/eisq.toml``, caught in the whole CI run on commit 7917f54.
   * - M10
     - A new user met no test command, eye pictures from another run than the
       table beside them, several values of reach_13db, and a datasheet that
       claims one run for rows from five commits.
     - low
     - A getting-started section in the README with ``make setup``, ``make
       test``, ``make lane`` and ``make check``, every figure and picture with
       the run that made it, and the datasheet written as a user guide.
     - A fresh clone of commit 4ed2086 with an empty HOME, where ``make
       setup`` and ``make test`` passed 312 tests in 1 minute 55 seconds,
       and the whole ``.ci/run`` on a clean clone (README, Getting
       started).
   * - M11
     - Training on the model stops on a 217 mm (13 dB) channel, because the
       model's receiver decides each word as it is pushed.
     - medium
     - The model's receiver holds its decisions by the whole words that the
       channel needs, none at 150 mm and one at 216.7 mm, so the codes at
       150 mm do not move.
     - The logic bench's cases train_100mm and train_217mm (and train_tt at
       150 mm) end done, error-free and within a code of the model's centre
       (``benches/logic.py`` on the working tree on top of commit 267d89f),
       and ``make logic`` gives the same codes and word counts as before.
   * - N1
     - Training picks the equaliser codes from the receiver's noise draw: at
       tt the same model file trained at another receiver seed leaves
       amplitude 1 on half the byte, about 11 % below the best code's model
       eye at 1e-12, and a DQ's pad eye fell from 313 to 286 mV between two
       CI runs when its phase code moved.
     - high
     - After the fine centring each DQ rates every phase code at the
       amplitude codes about its own by the sum of its VREF windows at five
       strobe instants across the span, and a pair replaces the best only
       when its rating is higher by more than two codes, the rating's spread
       (smaller amplitude code on a tie). The strobe is centred again on the
       rated pairs, and once more after the VREF step at the new VREF codes.
       The search before it scans the amplitude codes at phase code 2 only,
       so a training costs about what it did.
     - ``training_seeds``: the logic bench trains the byte at receiver seeds
       1 to 5 at tt and at ss (cases seed_tt_1 to seed_ss_5), and every DQ
       must get a model eye at 1e-12 within 3 % of the best code's, with the
       fine strobe within two codes of the model's centre. The three lanes
       in CI train on this logic.
   * - N2
     - The ZQ compare votes before its inputs settle at ss, 1.71 V and 0 C:
       with four words of settling a trial's eight votes split, and a tie
       decides the bit.
     - medium
     - The loop waits 48 words (384 ns, 5.5 times the inputs' 70.4 ns time
       constant there) after each code or swap change and 96 after the change
       from pull-up to pull-down, and strobes the spare slicer at one rate
       throughout, so that every vote sees the same kickback. Only the last
       eight strobes of a trial vote.
     - ``zq_votes_agree`` at tt, ss and ff and ``zq_votes_agree_supply_temp``,
       ``zq_pullup_supply_temp`` and ``zq_pulldown_supply_temp`` at ss and ff
       over 0 and 105 C and 1.71 and 1.89 V (no split trial at any of the
       eleven points in ``signoff sim`` runs on commit bfcd949), and ``make
       calib-mc`` over 30 samples at tt, ss, ff and ss, 1.71 V, 0 C (every
       sample within 3.5 %, ZQ calibration document).
   * - N3
     - Open. The handover rows are marked out of reach although the fourth
       attempt meets them at every point but one; the combined step (paired
       window edges with phase-tap legs that add evenly) was never tried.
     - medium
     - Not built yet.
     - ``signoff/pending`` entries handover_overlap_low,
       handover_overlap_high, handover_overlap_low_supply_temp,
       handover_overlap_high_supply_temp and crossed-handover.
   * - N4
     - The logic bench trained on parameter files of an old netlist, which
       hid the ZQ loop's rounding toward the stronger leg.
     - medium
     - ``make cases`` writes the files from the present netlists, and each
       names every netlist and layout source it came from with its hash. The
       loop rounds the mean of its two crossings to the nearer code, ties
       alternating.
     - ``tests/test_characterise.py`` fails when a named file has changed,
       and zq_spare_offset passes on the new files (codes within one step at
       -30, 0 and +30 mV).
   * - N5
     - Open. The launch, calib and handover rows are not run at ss and ff
       over 0 and 105 C and 1.71 and 1.89 V in sign-off, where ss at 0 C may
       put the launch instant outside its band.
     - low
     - The calib rows run there (``zq_votes_agree_supply_temp``,
       ``zq_pullup_supply_temp`` and ``zq_pulldown_supply_temp``). The
       launch rows and the ZQ step at those points are not built yet.
     - ``signoff/pending`` entries crossed-launch and crossed-zq-step.
   * - N6
     - Open. The channel reaches 9 dB through a loss tangent of 0.2, about
       ten times a laminate's, so the equaliser is proven on one loss shape.
     - medium
     - Not built yet.
     - ``signoff/pending`` entry laminate-channel.
   * - N7
     - Figures of several runs stand side by side in the documents, and a
       block bench run by hand fails without the project's environment.
     - low
     - ``benches/results.py`` (``make results``) writes the Sign-off results
       page from the reports, values and tables of one run, with the run's
       commit and the source and status of every point, and fails on a
       missing report or a line it cannot read. The README and the datasheet
       link the page and keep no copy of its rows. ``make bench NAME=BENCH
       CORNER=C`` runs one bench with the project's Python first on PATH, and
       the block documents show that form.
     - The page written from the whole ``.ci/run`` on a clean clone of commit
       30cfb78 (76 eisq rows over 240 points and drvout's row over three).
       Reports with a removed file, a figure that is not a number, a dropped
       line, a changed value, an unread limit and a partial verdict each
       made ``benches/results.py`` exit 1 and leave the old page.
       ``make bench NAME=slicer CORNER=tt`` ran on a copy of the working tree
       on top of commit 39122a2, met both slicer rows and took 4 s.
   * - N8
     - The byte logic is one module of 1,083 lines.
     - low
     - One module a file under ``eisq_byte``: register block, read path,
       sequencer, search and point engine, with the same ports, flops and
       timing.
     - The logic bench gave the same codes and word counts before and after
       the split (commit 4c91837). The split logic before the rating routed
       at +0.048 ns of slow-corner setup slack with no violation (four
       threads). With the rating, the registered bus and timing-driven
       placement it routes with no violation at 30 % of the core, at +0.210
       ns of slow-corner setup slack and +0.090 ns of fast-corner hold slack
       (``benches/flow.py``, six threads, on the logic of the commit that
       adds this text); the flow bench of each CI run times it again.
   * - N9
     - No document said the ZQ codes hold only at the calibration's supply
       and temperature.
     - low
     - ZQ calibration, with the writes that run ZQ alone, and the datasheet
       say to recalibrate when either moves.
     - Documents only; nothing was run.
