Design review
=============

The plan was reviewed before design began by working concrete cases through
it. A second review of the plan added four cases (C1 to C4) after the first
lane was built. Each row below gives the failing case, its severity, the fix
and the test or run that covers it. A test that is not built yet has its row in
``signoff/pending``.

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
     - ``benches/driver.py impedance`` at tt, ss and ff (schematic). The
       ``calib`` rows over corners and mismatch are pending.
   * - R2
     - A frozen receiver reads a constant stream and a checker that seeds
       itself from it reports no errors, so a closed channel trains.
     - high
     - Compare against the sequence sent, refuse a constant stream and count
       the bits compared.
     - ``tests/test_measure.py`` (the lane's bit compare). The RTL checker and
       its bench cases are pending.
   * - R3
     - The strobe receiver shares the data VREF, so the VREF scan moves the
       strobe crossings and the slicer-clock duty leaves 45 to 55 %.
     - high
     - ``dqsrx`` compares DQS with its own RC-filtered mean.
     - ``benches/receiver.py r3`` (schematic). CI runs it at tt in
       ``tests/test_dqsrx_r3.py``. It was run once at ss and ff outside CI, with
       the results in the receiver document.
   * - R4
     - Majority voting with swapped inputs parks ZQ at an edge of the slicer's
       dead band, up to 9.4 % off for the pull-down.
     - medium
     - Find the trip code straight and swapped, and take the mean of the two
       codes.
     - Logic bench with forced spare-slicer offsets, pending.
   * - R5
     - A delay-only 5-bit strobe trim cannot centre the strobe at ff, and a
       scan of first and last passing codes can straddle a crossing.
     - high
     - Four coarse positions half a UI apart (``dqssel``) and a 6-bit fine
       delay (``dqsdly``). Keep the widest contiguous span with both edges in
       the scan.
     - ``benches/receiver.py dqsdly`` for range and step (schematic). The
       logic's centring cases are pending.
   * - R6
     - Four dividers with a shared reset start in an undefined order, and bits
       0 and 4 swap.
     - high
     - One divider on ck0, resampled on ck90, ck180 and ck270, and the word
       captured once on ckw0.
     - ``benches/reset_sweep.py``, reset release over 2 ns in 100 ps steps
       (schematic). CI runs it at tt in ``tests/test_reset_sweep.py``. It was
       run once at ss and ff outside CI, with no failure in 20 releases at
       either corner.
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
     - Rule in the byte logic description. Logic bench, pending.
   * - C2
     - The fine scan starts inside the eye, so its early edge is never seen
       and no span has both edges in the scan.
     - high
     - Start the fine scan one coarse position before the first passing one,
       cyclically, with a fine range of one coarse step plus the eye width at
       ff.
     - Rule in the byte logic description. The fine range at ff is pending.
   * - C3
     - Coarse positions 0 and 500 ps both pass, and training can lock one UI
       off with even bits in the odd slicer while PRBS reports no errors.
     - high
     - The rising strobe edge captures the even bits, and only latencies that
       keep that are accepted.
     - The lane's bit compare (``tests/test_measure.py``). The first lane run
       at tt had the even slicer on the odd bits, and the compare counted them
       as errors instead of aligning one bit over. The RTL checker is pending.
   * - C4
     - OFFSET cannot be computed by the chip, and opposite offsets of the two
       slicers cancel in one VREF window.
     - medium
     - A VREF window per slicer and a writable expected-centre register.
     - Rule in the byte logic description. Logic bench, pending.
