Byte logic
==========

The byte logic (``rtl/eisq_byte.sv``) drives eight DQs and one strobe. It
sends a PRBS7 or PRBS15 word on every DQ, checks the words that come back,
calibrates the driver impedance against RZQ and trains the strobe, the
equaliser and VREF of every bit. It is synthesisable SystemVerilog. You control
it through a small register block and read the codes it found there.

The PHY forwards ckw0 (250 MHz) as ``clk_ser``. The 16:8 stage runs on it, and
the rest of the logic runs on the word clock (125 MHz), which is ``clk_ser``
divided by two inside the logic. Every DQ has its own generator, 16:8 stage and
checker. Training steps all eight DQs through the same points at once, and
each DQ keeps its own result.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``rtl/eisq_byte.sv``
     - Top level: clock divider, reset synchronisers, an instance of each
       block below and the restart of the continuous check
   * - ``rtl/eisq_pkg.sv``
     - Encodings of the sequencer's states and steps, which the register
       block, the search and the point engine decode
   * - ``rtl/eisq_regs.sv``
     - Register block: bus writes and the codes that training keeps
   * - ``rtl/eisq_sequencer.sv``
     - Sequencer: states, steps, causes, time-outs and scan indices
   * - ``rtl/eisq_search.sv``
     - Strobe and equaliser search: VREF run trackers, best pair of each DQ,
       position rating and fine strobe spans
   * - ``rtl/eisq_point.sv``
     - Point engine: code selection, settling waits, word count and verdicts
   * - ``rtl/eisq_read.sv``
     - Register read path
   * - ``rtl/eisq_prbs.sv``
     - PRBS7 or PRBS15 generator, 16 bits a word
   * - ``rtl/eisq_ser.sv``
     - 16:8 stage
   * - ``rtl/eisq_checker.sv``
     - Checker aligned to the words sent
   * - ``rtl/eisq_count.sv``
     - Continuous error and bit counter on the DQ that CHECK_DQ names
   * - ``rtl/zq_loop.sv``
     - ZQ loop (written with the calibration)

Ports
-----

Per-DQ ports are packed arrays indexed by DQ number (``tx_bits[3]`` is DQ 3).

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Port
     - Width
     - Direction
     - Function
   * - ``clk_ser``
     - 1
     - in
     - ckw0 from the PHY, 250 MHz
   * - ``rst_n``
     - 1
     - in
     - Asynchronous reset, active low, released synchronously in each clock domain
   * - ``tx_bits[n]``
     - 8 per DQ
     - out
     - Bits to wordreg on ``clk_ser``, bit 0 sent first
   * - ``rx_word[n]``
     - 16 per DQ
     - in
     - Received decisions on the word clock, bit 0 first and from the slicer
       clocked on the rising strobe edge
   * - ``zq_cmp``
     - 1
     - in
     - Spare slicer decision
   * - ``zq_clk``, ``zq_swap``, ``zq_step``
     - 1 each
     - out
     - Spare slicer strobe, input swap, pull-up (0) or pull-down (1) step
   * - ``pu_code``, ``pd_code``
     - 6 each
     - out
     - ZQ codes
   * - ``amp_code[n]``, ``ph_code[n]``, ``vref_code[n]``
     - 3, 2, 6 per DQ
     - out
     - Amplitude, phase and VREF codes
   * - ``dqs_sel``, ``dqs_dly``
     - 2, 7
     - out
     - Strobe coarse position and fine delay
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - 8, 16, 1
     - in
     - Register write, taken on the word clock
   * - ``reg_rdata``
     - 16
     - out
     - Register read, one word clock after ``reg_addr``
   * - ``done``, ``fail``
     - 1 each
     - out
     - Sequencer status

All outputs are registered and leave reset at known values. The word clock is
not a port. A bench that supplies ``rx_word`` takes it from the instance
(``dut.clk_word``), and the flow constrains it as a clock generated from
``clk_ser``.

Registers
---------

Addresses 0x10 to 0x4F hold six registers for each DQ, at 0x10 + 8n for DQ
n. Fields and addresses not listed read as 0.

The bus is registered on the way in. A write (``reg_we`` high for one word
with ``reg_addr`` and ``reg_wdata``) is taken into the bus register on the
first word edge after it is presented and takes effect on the second. A read returns in ``reg_rdata`` on the third word edge
after ``reg_addr`` is presented: the address is registered, then the DQ's
fields, then the read value.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 38 12 16

   * - Address
     - Name
     - Bits
     - Field
     - Access
     - Reset
   * - 0x00
     - CTRL
     - 0
     - start: write 1 to run the sequence
     - write
     - 0
   * -
     -
     - 1
     - PRBS15 (1) or PRBS7 (0)
     - read/write
     - 0
   * -
     -
     - 2, 3, 4, 5
     - loop enables: ZQ, strobe and equaliser search, fine strobe centring,
       VREF re-centring
     - read/write
     - 1 each
   * -
     -
     - 6
     - restart the continuous check: write 1
     - write
     - 0
   * - 0x01
     - STATUS
     - 0, 1, 2
     - done, fail, busy
     - read
     - 0
   * -
     -
     - 3
     - strobe span clipped
     - read
     - 0
   * -
     -
     - 7:4
     - cause (table below)
     - read
     - 0
   * -
     -
     - 10:8
     - step: 0 idle, 1 reset, 2 ZQ pull-up, 3 ZQ pull-down, 4 search,
       5 centring, 6 VREF, 7 done
     - read
     - 0
   * -
     -
     - 14:11
     - coarse positions that passed the search, one bit each
     - read
     - 0
   * - 0x02
     - ZQ
     - 5:0, 13:8
     - pull-up and pull-down codes
     - read/write
     - 32, 32
   * - 0x03
     - TIMEOUT
     - 7:0
     - word limit: words compared at each point
     - read/write
     - 8
   * -
     -
     - 15:8
     - compare limit: time-out of each step in units of 4096 words
     - read/write
     - 64
   * - 0x04
     - STROBE
     - 1:0, 8:2
     - coarse position and fine delay
     - read/write
     - 0, 0
   * -
     -
     - 15:9
     - width of the span that set the fine delay, in fine codes
     - read
     - 0
   * - 0x05
     - CENTRE
     - 5:0
     - expected VREF centre for OFFSET
     - read/write
     - 32
   * - 0x06
     - CHECK_DQ
     - 2:0
     - the DQ whose words the continuous check counts; a write restarts the
       check
     - read/write
     - 0
   * - 0x07
     - ERRORS
     - 15:0
     - errors counted by the continuous check on CHECK_DQ, saturating
     - read
     - 0
   * - 0x08
     - BITS
     - 15:0
     - bits compared by the continuous check on CHECK_DQ, saturating
     - read
     - 0
   * - 0x10 + 8n
     - EQ
     - 2:0, 5:4
     - amplitude and phase codes
     - read/write
     - 0, 0
   * - 0x11 + 8n
     - VREF
     - 5:0
     - VREF code
     - read/write
     - 32
   * - 0x12 + 8n
     - WINDOW
     - 5:0, 13:8, 15
     - lowest and highest VREF code of the window with both slicers error-free,
       and a flag set when it is empty
     - read
     - empty
   * - 0x13 + 8n
     - EVEN
     - as WINDOW
     - window of the slicer on the rising strobe edge
     - read
     - empty
   * - 0x14 + 8n
     - ODD
     - as WINDOW
     - window of the slicer on the falling strobe edge
     - read
     - empty
   * - 0x15 + 8n
     - OFFSET
     - 7:0, 15:8
     - even and odd slicer's window centre less CENTRE, in half VREF steps,
       signed (0x80 for an empty window)
     - read
     - 0x80, 0x80

Training
--------

Set TIMEOUT and the loop enables if you need other values than the reset
ones, then write CTRL with start set. The sequence runs the steps below in
order, skipping a step whose enable is clear, and ends with ``done`` or
``fail``. STATUS shows the step while it runs.

#. Reset. The generators restart and the logic waits 64 ns, so the strobe has
   toggled for at least 50 ns before the first compare. The strobe is never
   parked during training.
#. ZQ pull-up and pull-down. ``zq_loop`` finds the trip code of the replica
   pull-up against RZQ with the spare slicer's inputs straight and again
   swapped, each decision a majority of eight samples, and keeps the mean of
   the two codes. The pull-down is then found the same way against the
   calibrated pull-up. ZQ holds the result until the next calibration.
#. Strobe and equaliser search. At each coarse position (0 to 3, fine code 0)
   the logic scans every VREF code at every amplitude code (0 to 7), at phase
   code 2. Each DQ keeps the amplitude code with the widest window in which
   both slicers are error-free, and the smaller code on a tie. A position is
   rated by its narrowest DQ, and the best position is kept with every DQ's
   codes. A position passes when every DQ has a window of at least two codes.
   The search fails only after all four positions have been searched.
#. Fine strobe centring. The scan starts at the coarse position before the
   first passing position of the run that holds the best one, so the early
   edge of the eye is inside the scan. It steps the fine code from 0 to 127
   with every DQ at its own codes and VREF at the centre of its window. The
   fine code is set to the centre of the widest span in which all eight DQs
   pass and whose two edges both lie inside the scan. If only a span that
   touches code 0 or 127 exists, its centre is used and the clipped flag is
   set.
#. Pair rating. The search judges each DQ's amplitude code by one VREF window
   at fine code 0, which the receiver's noise can move by a code, so it is
   only a starting point. At the centred strobe every DQ rates all four phase codes
   at the amplitude codes one below to one above its own (each DQ its own
   three, clamped to 0 to 7). A pair's rating is the sum of its VREF windows
   (both slicers error-free) at five fine codes, an eighth of the strobe span
   apart about the centre, so the rating follows the eye's area rather than
   one window. A pair replaces a DQ's best only when its rating is higher by
   more than two codes, the rating's spread over receiver noise draws, and
   the smaller amplitude code, rated first, wins a tie. Each DQ then takes its
   rated pair and the VREF centre of its window at the centre instant, and
   STATUS shows the search step throughout.
#. Fine strobe centring again, from the same coarse position, with the rated
   pairs.
#. VREF re-centring. Each DQ scans VREF again at the centred strobe and sets
   VREF at the centre of its own window. The even and odd windows are
   recorded, and OFFSET shows each slicer's distance from CENTRE. Write
   CENTRE with the eye centre that you expect for the chosen codes (from the
   model) to read the slicer offsets.
#. Fine strobe centring once more, when centring is enabled, at the VREF codes
   just set, from the same coarse position. Where the eye is narrow its
   centre in time moves with VREF: on the 217 mm model file at the codes
   trained on commit afb05a7's logic with the registered bus, one VREF code
   up moves the model's centre about two fine codes down. The windows and
   offsets read back are those of the VREF step, at the strobe before this
   centring.

After training, or when you write CTRL bit 6 or CHECK_DQ, the continuous
check restarts and counts the errors and bits compared on the DQ that
CHECK_DQ names into ERRORS and BITS. There is one counter for the byte:
training keeps its own verdicts for every DQ at every point, and a user who
wants all eight DQs checks them in turn.

A point
-------

Every training point has the same form. When any code changes, the logic
waits before it compares:

.. list-table::
   :header-rows: 1

   * - Change
     - Wait
   * - Amplitude, phase, fine strobe or VREF by up to half the range
     - 3 words (24 ns), the round trip through the PHY and the ladder's
       settling for a small step
   * - VREF by more than half the range (33 codes or more)
     - 20 words (160 ns), the ladder's settling
   * - Coarse strobe position
     - 8 words (64 ns)

The compares of the codes with their targets are registered, so each wait
starts one word after the change and lasts one word longer than the table
gives. It then compares up to the word limit of words, and the verdict of
each slicer is registered one word after the last compare, before the
sequencer acts on it. A point is error-free for a
slicer only when it compared at least the word limit of words (so a word limit
of 0 never passes), received no constant word (all zeros or all ones, which no
PRBS word is) and found a latency at which that slicer had no error. A point
stops early once every slicer of every DQ has failed. With the reset word
limit of 8, a point compares 128 bits, 64 on each slicer.

The checker keeps the words it sent and compares each received word with them
at 16 candidate latencies, 24 to 54 bits apart. Only even latencies are
candidates, so even bits sent always land in the slicer on the rising strobe
edge. A strobe one UI off finds no latency and fails instead of passing with
every word framed one bit late. The candidates must span less than 127 bits,
or a strobe one UI off would align one PRBS7 period later. If your PHY's round
trip differs from the bench's, set ``LATENCY_BASE`` and ``LATENCY_COUNT`` to
cover it with a few UI to spare on each side.

The continuous check locks on the first candidate that matches a whole word
and then counts the errors at that latency. A word that finds no latency
before lock counts as 16 errors. The counter works in four registered stages
(the chosen DQ's compare, the lock and the bits in error, their count, the
saturating add), so ERRORS and BITS trail the words by four words.

Failure causes
--------------

Each step has a time-out of the compare limit times 4096 words (2.1 ms at the
reset value). A time-out or a failed step ends the sequence with ``fail`` and
the cause below in STATUS.

.. list-table::
   :header-rows: 1

   * - Cause
     - Meaning
   * - 0
     - none
   * - 1, 2
     - the pull-up or pull-down ZQ code rails
   * - 3, 4
     - ZQ pull-up or pull-down time-out
   * - 5
     - no equaliser code opens the channel (no coarse position passes)
   * - 6
     - search time-out
   * - 7
     - no strobe span (no fine code passes on every DQ)
   * - 8
     - centring time-out
   * - 9
     - VREF window lost (a DQ has a window of fewer than two codes at
       re-centring)
   * - 10
     - VREF time-out
   * - 11
     - reset time-out (a compare limit of 0)

Benches
-------

The logic is simulated in Icarus through cocotb 2.1. A harness
(``tests/logic/harness.sv``) gathers the two halves of each word from
``tx_bits`` and trades whole words with the Python bench on the falling edge
of the word clock, half a word away from every register update. For each word
that the checker will take (``checker_load``), the bench pushes the bits of
all eight DQs into the byte's receivers (``LaneModel.byte_receiver``), each
DQ at its own codes, and returns the last word of decisions as ``rx_word``.
Bits of words that nobody compares are held back and sent with the next
push, which decides only its last word (Model, Receiver): fewer pushes
carry the same bits, and no decision is made that nobody reads. The spare
slicer is answered from
``LaneModel.zq_compare`` on each rising edge of ``zq_clk``.

``python3 benches/logic.py`` runs the Icarus reset test and then the cases in
``tests/logic/cases.py`` on the model parameters in ``tests/cases``. It prints
each case, lists the failing ones, and prints the three figures that
sign-off judges (``failures``, ``closed_channel_fail_flag`` and
``reset_unknown_outputs``). A failing case stays listed. ``--test NAME`` runs
one cocotb test while you work, and the cases it leaves out count as missing.
``python3 benches/logic.py --seeds`` runs the ten seed cases instead and prints
``training_seed_misses``, which the sign-off row ``training_seeds`` holds at 0.
They judge where training lands on the model's eye rather than the logic's
function, so they run as a bench of their own.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Passes when
   * - ``train_tt``, ``train_ss``, ``train_ff``
     - the whole sequence ends in done on that corner's model (tt and ff
       with PRBS7, ss with PRBS15), 64 words of continuous check at the
       trained codes show no error, the ZQ codes lie between 3 and 60, the
       strobe span is not clipped, and the fine code is within one step of the
       model's centre, the mean of the centres that scans of the model itself
       find at receiver seeds 7 to 11
   * - ``seed_tt_1`` to ``seed_tt_5``, ``seed_ss_1`` to ``seed_ss_5``
       (``--seeds``)
     - training with PRBS7 at receiver seed 1 to 5 ends in done, every DQ's
       amplitude and phase codes give a model eye at 1e-12 within 3 % of the
       best pair's, and the fine code is within two steps of the model's
       centre
   * - ``prbs7``, ``prbs15``
     - the continuous check at the trained tt codes shows no error in either
       order
   * - ``one_ui_off``
     - with the strobe moved by two coarse steps (one UI), every DQ reports
       errors, and none after it is moved back
   * - ``two_spans``
     - with three fine codes inside the tt span made to fail, centring alone
       picks the centre of the wider part, within one code (medians of three
       centrings with and without the band)
   * - ``opposite_offsets``
     - with the slicers of DQ 3 given +30 and -30 mV, VREF re-centring alone
       moves the two OFFSET fields in opposite directions by 0.5 to 1.5 times
       the expected amount (means of four re-centrings before and after)
   * - ``adjacent_coarse_ff``
     - at ff two neighbouring coarse positions pass, the fine scan ran at the
       failing position before them, and the span is not clipped
   * - ``train_100mm``, ``train_217mm``
     - as ``train_tt``, through a 100 mm and a 216.7 mm trace (the tt
       parameter file with only the trace changed, ``python3 -m
       model.lane_model``); at 216.7 mm the model's receiver holds its
       decisions a word
   * - ``closed_channel``, ``stuck_zero``, ``stuck_one``, ``word_limit_zero``
     - the sequence ends in fail with cause 5, on the closed channel, with
       every slicer stuck at 0 or at 1, and with a word limit of 0 on the
       open tt channel
   * - ``zq_spare_offset``
     - ZQ alone, with the spare slicer's offset at -30, 0 and +30 mV, gives
       pull-up and pull-down codes that agree within one step

``python3 benches/train.py --model PARAMS.json --out CODES.json [--prbs 7]``
runs the whole sequence once and writes the codes found (``pu``, ``pd``,
``dqs_sel``, ``dqs_dly`` and the per-DQ ``amp``, ``phase`` and ``vref``), the
status, and a trace of the codes against the step. RZQ comes from ``--rzq``
or from ``SIGNOFF_RZQ_OHM``.

The reset test (``tests/logic/reset_tb.sv``) powers the logic up with every
flop unknown, resets it with the clock running, reads every register address
back, starts training, and resets again during the ZQ step. It counts the
outputs that show an x or z on any clock edge after each reset.
``tests/test_logic_rtl.py`` runs it in pytest, also on a copy with one flop
left out of reset, and checks the generator and checker against synthetic
receivers with known answers.

Results
-------

The figures below come from the logic bench of the ``.ci/run`` on a clean
clone of commit d6ea75e (a run stopped later in its bench phase, see the
README's run times), on the lane model (not on transistors), with the
parameter files in ``tests/cases`` at tt, ss and ff and at 100 and 216.7 mm.
The seed cases come from ``benches/logic.py`` on the tree of commit d6ea75e
before it landed, when they still ran inside the logic bench, which gave the
same figures as the CI run in every other case. ``make logic`` on the working
tree on top of commit 04de6f1, before the blocks took the sequencer's state,
gave the same codes and word counts in every case.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Case
     - Result
     - Figures
   * - ``train_tt``
     - pass
     - ZQ 27/26, strobe 1/34 (span 61), amplitude 2, phase 1 or 2, VREF 38
       or 39, 64,519 words
   * - ``train_ss`` (PRBS15)
     - pass
     - ZQ 36/43, strobe 1/36 (span 54), amplitude 2, phase 1 to 3, VREF 34
       to 36
   * - ``train_ff``
     - pass
     - ZQ 19/16, strobe 0/81 (span 72), amplitude 2, phase 1 or 2, VREF 41
   * - ``adjacent_coarse_ff``
     - pass
     - positions 1 and 2 pass, the fine scan ran at position 0, span not
       clipped
   * - ``train_100mm``
     - pass
     - ZQ 27/26, strobe 0/77 (span 67), amplitude 1, phase 1 to 3, VREF 35
       to 37
   * - ``train_217mm``
     - pass
     - ZQ 27/26, strobe 1/35 (span 46), amplitude 2 or 3, phase 1 to 3, VREF
       39 to 41
   * - ``prbs7``, ``prbs15``
     - pass
     - no error in 1072 bits a DQ in each order at the tt codes
   * - ``one_ui_off``
     - pass
     - 1008 errors a DQ with the strobe one UI off, none back at the trained
       strobe
   * - ``two_spans``
     - pass
     - span 5 to 65, codes 25 to 27 made to fail, centres 47, 47 and 46
       against 46 expected
   * - ``opposite_offsets``
     - pass
     - OFFSET of DQ 3 moved by +3.75 and -4.25 half steps (about 4.7
       expected)
   * - ``closed_channel``, ``stuck_zero``, ``stuck_one``, ``word_limit_zero``
     - pass
     - fail with cause 5 after 18,596 words (16,550 with a word limit of 0)
   * - ``zq_spare_offset``
     - pass
     - pull-up and pull-down 27/27 at -30 mV, 26/26 at 0 mV and 27/27 at
       +30 mV
   * - ``seed_tt_1`` to ``seed_tt_5``
     - pass
     - every DQ at amplitude 2 and phase 1 to 3, model eyes of 289.0 to
       291.1 mV against 291.1 mV for the best pair (99.3 % at least), fine
       code within two steps of the model's centre (two at seed 3, at most
       one at the others)
   * - ``seed_ss_1`` to ``seed_ss_5``
     - pass
     - every DQ at amplitude 2 and phase 1 to 3, model eyes of 291.5 to
       294.7 mV against 294.7 mV (98.9 % at least), fine code within one
       step of the model's centre

No error was found in 1072 bits of continuous check on each DQ at the trained
codes, and no strobe span was clipped. The logic bench printed ``failures =
0``, ``closed_channel_fail_flag = 1`` and ``reset_unknown_outputs = 0`` (both
reset starts), and the seed cases gave no miss. Before the
rating, the same seed cases on the logic of commit 209b370 left three DQs at
phase 0 at tt seed 3, at 92.6 % of the best eye (design notes, Byte logic).

A training took 178 to 188 CPU seconds inside the lane benches of the whole
``.ci/run`` on a clean clone of commit 6fee126, and 162 to 231 CPU seconds in
its logic bench and seed cases, where six ran side by side: more than the 3
CPU minutes of the plan at tt and ff. The model's push sets it: a push of 16
bits on all eight DQs took about 2.8 ms and one of 80 bits 7.5 ms, with every
decision made (one process, ``tests/cases/model_tt.json``). The rating adds
about 42,000 words, and the search scans one phase code instead of four,
which saves about as many.

Implementation
--------------

The byte logic is placed and routed with the stock OpenROAD-flow-scripts flow
on sky130hd. ``flow/run.sh`` synthesises the RTL with Yosys, places a clock
buffer (``word_clock_buffer``) between the divider register and the word-clock
loads, and runs the stock steps from floorplan to ``6_final``. The settings
are in ``flow/config.mk`` and the constraints in ``flow/eisq_byte.sdc``. The
flow works in ``build/flow``, and nothing it writes is committed.

The buffer is there because the word clock is a generated clock, and a
generated clock on the divider register's own output stops the clock tree
builder. ``flow/word_clock_buffer.tcl`` moves only the register clock pins
behind it. The divider's feedback stays on the register output, and each
16:8 stage keeps its own copy of the divider's phase for its selects.

``make flow`` runs the script and then times the routed block in OpenSTA with
``flow/sta.tcl``, one corner at a time. Each corner is extracted afresh with
OpenRCX, and the committed SDC is read with the clock trees built and the
clocks propagated. The bench prints the slacks, the detailed-route violation
count, the derate that the timer holds, the clock periods, and the cell count
and area. It fails if a step of the flow fails or a report is missing or
cannot be read. ``make flow-plot`` draws ``doc/flow_routed.png`` from
``6_final.gds`` with KLayout. The flow bench is part of sign-off
(``signoff/eisq.toml``, rows ``flow_*``). In ``make check`` it runs with
eight threads, as in the run named below, beside four single-thread sign-off
runs; ``make flow`` alone takes every core. ``FLOW_CORES`` sets the count.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Corner
     - Liberty
     - Extraction rules
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
     - ``rules.openrcx.sky130A.max.calibre``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - ``rules.openrcx.sky130A.min.calibre``

The flow repairs both corners in one session (``CORNERS = slow fast``) with a
hold margin of 0.1 ns. After clock tree synthesis it reads the SDC again, so
that the port budgets count from the registers' mean clock arrival, and
repairs hold and then setup on every failing endpoint. It repairs once more
after global routing. Synthesis maps adders through ABC rather than the
kit's ripple-carry map, with the word period as ABC's target. The cells take
30 % of the core (``CORE_UTILIZATION = 30``, place density 0.40).

Constraints
~~~~~~~~~~~

``clk_ser`` has a period of 4.0 ns at its port. The word clock (``clk_word``)
is ``clk_ser`` divided by two, created on ``word_clock_buffer/X``, and its
8.0 ns period is timed with the latency of the divider. Every cell and net
delay is derated by 5 % early and late. The clock uncertainty is 0.1 ns for
setup and 0.05 ns for hold.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 34

   * - Ports
     - Clock
     - Max (ns)
     - Min (ns)
     - Basis
   * - ``tx_bits``
     - ``clk_ser``
     - 1.5
     - 0.0
     - wordreg takes the bits on the next ckw0 edge, which reaches
       ``clk_ser`` up to 1.0 ns later. The budget adds 0.3 ns of wire and
       0.2 ns of wordreg setup
   * - ``rx_word``, ``reg_addr``, ``reg_wdata``, ``reg_we``, ``zq_cmp``
     - ``clk_word``
     - 4.0
     - 0.5
     - half the word period outside the logic
   * - codes, ``zq_clk``, ``zq_swap``, ``zq_step``, ``reg_rdata``,
       ``done``, ``fail``
     - ``clk_word``
     - 4.0
     - 0.0
     - half the word period outside the logic
   * - ``rst_n``
     - ``clk_ser``
     - 4.0
     - none
     - asynchronous, reaching only the serial synchroniser, so it keeps a
       4.0 ns bound and no hold check

Every port budget counts from the mean clock arrival at the registers of its
clock, as sign-off counts it: the SDC sources ``/opt/signoff/sdc.tcl`` and
takes ``at_mean_arrival`` for each clock, which names a reference register
once the trees are built.

Two exceptions stand in the SDC, each with its reason beside it. The 16:8
stages take each word on the serial edge on which the word clock rises next,
a whole word after its launch, so the word-to-serial paths are checked over
two serial periods for setup and at the launch edge for hold. The serial
synchroniser releases the word synchroniser while the divider is still held,
so no word-clock edge follows that release within a serial period, and its
removal check is false; its recovery check stays.

Note that ``rx_word`` and the register bus are taken on the word clock,
which is not a port. Whatever drives them must be launched from a clock that
follows the word clock, as the cocotb harness does.

Results
~~~~~~~

The table below is ``benches/flow.py`` with six threads (``FLOW_CORES=6``)
on the working tree on top of commit afb05a7, which is the logic of the commit
that adds this text: the split logic with the pair rating, the registered
bus, the checkers' compare enable from registers, the read path's one-hot DQ
and the last strobe centring, at 30 % utilisation, placement density 0.40 and
timing-driven global placement. It is timed by ``flow/sta.tcl`` on the routed
block with OpenRCX parasitics at each corner. ``make cells`` gives the cells
by module before synthesis repair (design notes, Byte logic).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Worst setup slack, slow and fast
     - 0.210 ns and 1.979 ns
   * - Worst hold slack, slow and fast
     - 0.289 ns and 0.090 ns
   * - Detailed-route violations
     - 0
   * - Derate held by the timer, early and late
     - 5 %
   * - Periods timed: word clock, 16:8 clock
     - 8.0 ns, 4.0 ns
   * - Cells after routing (fill, decap and tap cells left out)
     - 20,871
   * - Cell area and utilisation
     - 217,574 um2, 33.3 % of a 654,027 um2 core
   * - Wall and CPU time of the flow
     - 1096 s and 4353 s

Before the pair rating, ``make flow`` on commit 67d8976 (eight threads) gave
+0.041 ns and 1.963 ns of setup slack and 0.328 and 0.112 ns of hold slack
with 19,487 cells at 37.8 % of a 540,856 um2 core. The design notes (Byte
logic) give the runs between.

On commit 67d8976 the route needed 5 detailed-routing iterations at a third
of the core, against more than two iterations of 11 to 12 minutes each that left 7,855
violations at 40 % on the first version of the logic. The design notes (Byte
logic) give each step between the two, with its slack.

.. image:: flow_routed.png
   :width: 60%
   :alt: the routed byte logic, metals 1 to 5
