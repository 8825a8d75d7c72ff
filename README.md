# Eisq

Eisq is one DQ write lane of a DRAM interface in SKY130 at 1.8 V ±5 % and 0 to
105 °C. A quarter-rate, single-ended pseudo-open-drain (POD) transmitter and
its strobe write 2.0 Gb/s through a 150 mm board channel with 9 dB of loss at
1 GHz into a plain receiver terminated to VDD. The transmitter equalises with
one pull-up amplitude tap and four pull-down phase taps. Every block is a
hand-written SPICE subcircuit on the PDK's devices, and the whole lane is
simulated on transistors in ngspice. Byte logic in SystemVerilog calibrates the
driver impedance against an external 240 ohm resistor and trains the strobe,
the equaliser and VREF of each bit on a Python model of the lane, and the lane
then runs on the codes it found.

```
 bench: ck0..ck315 (500 MHz, 45 deg apart), 8-bit words at 250 MHz, codes from training

 ck0..ck315 -> clkbuf -> dqssel (pos 0) -> dqsdly x4 (code 108) -> clkbuf +-> div2 -> wordreg -> ser2 x4 -> eqctl -> predrv x4 -> drvout -> pad ==+
  (each phase 45 deg early)             (DQ launch delay)                 +-> unit windows ------------------------------> predrv x4             |
 ck0..ck315 -> clkbuf -> dqssel (dqs_sel) -> dqsdly x4 (dqs_dly) -> clkbuf -+-> div2 held in reset (dummy load)                                    |
                                                                            +-> unit windows, data 1010 -> predrv x4 -> drvout -> pad ==+       |
                                                                   channel_dqs (150 mm + connector) <-----------------------------------+       |
                                                                   channel_dq  (150 mm + connector, two neighbours) <---------------------------+
 far end:  pad + 1 pF + term (48 ohm to VDD) -> dqsrx (own RC mean) -> clke, clko
           pad + 1 pF + term (48 ohm to VDD) -> slicer even (clke), slicer odd (clko) <- vref (6-bit ladder)
 zqcal:    replica unit at 240 ohm, VDD/2 reference, swap switches, spare slicer, RZQ to ground
 logic:    rtl/eisq_byte.sv (8 DQs and one strobe): PRBS7/15 generator (eisq_prbs) and checker
           (eisq_checker, eisq_count), 16:8 stage (eisq_ser), registers (eisq_regs, eisq_read),
           sequencer (eisq_sequencer) with ZQ (zq_loop), strobe and equaliser search with VREF
           centring (eisq_search), points and codes (eisq_point); state encodings in eisq_pkg
```

## Getting started

On a fresh machine, two commands install the Python packages and run the
tests:

```
make setup    # the packages pinned in requirements.txt, into .venv
make test     # pytest on tests/
```

`time make test` ran 312 tests in 67 s of wall time on commit 4ed2086, on 8
cores with other runs beside it. The main job is the transistor lane at one
corner, which took 34 to 38 CPU minutes with its block runs and
training (see Run times), and `make check` is the whole sign-off that CI runs:

```
make lane CORNER=tt   # block runs, training on the model, then the transistor lane
make check            # the tests beside signoff run on signoff/drvout.toml and signoff/eisq.toml
make results          # doc/results.rst from the reports that make check left in build/signoff
```

You run one bench of `signoff/eisq.toml` at one corner with `make bench`,
which puts the project's Python (`.venv/bin`) first on PATH as every sign-off
target does. The benches' post scripts import numpy and scipy, so a bare
`signoff sim` from a shell without `.venv` on PATH fails on them. The bench
names are the `[[bench]]` entries of `signoff/eisq.toml`, `CORNER` takes a
list such as `tt,ss,ff`, and `SIM_OPTIONS` passes more options to `signoff
sim`. Each `signoff sim` line in the block documents runs the same way.

```
make bench NAME=slicer CORNER=tt
make bench NAME=slicer_offset CORNER=tt SIM_OPTIONS="--samples 16"
```

`make bench NAME=slicer CORNER=tt` ran in 4 s of wall time on a copy of the
working tree on top of commit 39122a2, with the project's `.venv` in place, and
left its run in `build/signoff/eisq.sim.slicer/`. A lane bench holds about
4.3 GB and took 34 to 38 CPU minutes in the whole run on commit 6fee126.

The whole `.ci/run` on a clean clone of commit 6fee126 took 7031 s, with the
flow bench in sign-off (see Run times). The project needs the tools below, and the last column says where each comes
from. `.ci/run` installs with apt-get each missing tool that the table gives
to Debian, and the pinned packages into `.venv`. It stops with a message when
something that comes only with the machine is missing, because no package
registry serves it. It then runs `make check` and prints the whole run's time
on its last line.

| Tool | Used for | From |
|---|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/eisq.toml` runs every bench at every corner and judges each figure against the limits of the specification, and `signoff run signoff/drvout.toml` signs off the drawn output stage (DRC, LVS, extraction and its row). Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`. | the machine |
| SKY130 PDK | Device models, from `libs.tech/combined` | the machine, at `$PDK_ROOT/sky130A` |
| ngspice 45 | Every circuit simulation, one thread per run, and the ZQ loop through d_cosim | the machine, or Debian's `ngspice` |
| Icarus Verilog | The byte logic under cocotb and inside ngspice (d_cosim) | the machine, or Debian's `iverilog` |
| Python 3.11 | Benches, model, measurements and the drvout layout script, with numpy, scipy, scikit-rf, gdstk, matplotlib with pillow, pytest and cocotb | `python3` of the machine, or Debian's `python3` and `python3-venv`, and the pinned packages into `.venv` |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the drawn output stage, which `signoff` runs | Magic from the machine only (Debian 13 has no Magic package), Netgen and KLayout from the machine or Debian's `netgen-lvs` and `klayout` |
| make, rsync | The targets below, and `make lock` | the machine, or Debian |
| OpenROAD-flow-scripts, with OpenROAD and Yosys | The flow bench (`make flow`, and in `make check`), and `make cells` | the machine, at `$FLOW_HOME` |

Every run named here used ngspice 45 and Python 3.11 of this machine. Debian
13 packages ngspice 44.2 and Python 3.13, and no run has used them yet.

These targets run the parts:

```
make layout            # draw drvout into build/layout/drvout.gds
make drvout            # signoff run signoff/drvout.toml: DRC, LVS, extraction, output capacitance
make extracted         # Magic's netlist of drvout with the fingers of each leg merged, for the lane
make cap CORNER=ss     # the output capacitance of the extracted stage at one corner
make model CORNER=ss   # block runs and the model's figures
make calib CORNER=tt   # ZQ logic on the zqcal transistors and the driver impedance
make logic             # the logic bench around the model and the reset test
make cases             # the logic bench's model files in tests/cases, from the present netlists
make channel-laminate  # the laminate channel's netlist and Touchstone files in build/channel/laminate
make lane-laminate CORNER=tt   # training and the transistor lane through the laminate channel, not in CI
make train CORNER=tt   # training alone, writing build/train/tt/codes.json
make plots             # layout picture, channel loss, training trace and margin scans from build/lane
make bench NAME=dqsdly CORNER=ss   # one bench of signoff/eisq.toml at one corner
make results           # doc/results.rst from the sign-off reports in build/signoff (REPORTS=DIR)
make sweeps            # statistical eye, PRBS15, margin map and reach on the model, calib over 30 samples
make flow              # the byte logic through the stock OpenROAD flow, timed at slow and fast
make cells             # the byte logic's cells by module (Yosys, hierarchy kept)
```

`python3 benches/train.py --model PARAMS.json --out CODES.json` trains on any
model parameter file, and `python3 benches/lane.py --corner C --codes
CODES.json` runs the lane on a training result.

## Results

[Sign-off results](doc/results.rst) lists every row of `signoff/eisq.toml`
and `signoff/drvout.toml` at every corner, supply and temperature point and
mismatch sample of one sign-off run, with its limit, figure, status and
source. `make results` writes it from the reports in `build/signoff`
(`REPORTS=DIR` for another run's), and its first lines name the run's commit
and the time of its reports. It now holds the whole `.ci/run` on a clean clone
of commit d07dcb7. In that run both configurations ended with SIGNOFF OPEN.
eisq met 73 of its 79 gating rows and its three stretch rows, and drvout's one
row, the output capacitance, was missed.

The sources in that page are the usual ones. Schematic figures come from
hand-written SPICE on the PDK's models, with junction areas and estimated wire
loads. Extracted drvout figures come from runs in which the output stage,
drvout, is the Magic extraction of its layout (capacitance only, with the
fingers of each leg merged), and every other block is its schematic. Model
figures come from the Python lane model, whose parameters are block runs at
the same corner on the same netlists. The logic rows come from the RTL in
Icarus around the model, and the flow rows from the stock OpenROAD flow.

Every missed row stands in `signoff/pending`. A row recorded as out of reach
names records of its attempts in `signoff/attempts`, and sign-off reports it
as unmet and recorded. In the run on commit d07dcb7 the missed rows and their
records were these:

| Row | Missed at | Records in `signoff/attempts` |
|---|---|---|
| drvout_output_cap | tt, ss and ff | 3 (drvout_output_cap_1 to 3), out of reach |
| handover_overlap_low | ff | 6 (handover_1 to 6), open |
| handover_overlap_high | ss | 6 (handover_1 to 6), open |
| handover_overlap_low_supply_temp | four of its eight points at ss and ff | 6 (handover_1 to 6), open |
| handover_overlap_high_supply_temp | two of its eight points at ss | 6 (handover_1 to 6), open |
| dqsdly_rise_fall | ss and ff | 4 (dqsdly_1 to 4), out of reach |
| zq_step_crossed | three of its eight points at ss and ff | none, open |

The sixth handover attempt meets all four handover rows at every point and is
kept as a change beside its record until a whole run on it has passed. The
four launch records (launch_1 to 4) and the two ZQ records
(zq_compare_kickback and zq_replica_fingers) are named by no row.

The transistor lane runs the codes that the byte logic found on the model at
the same corner. Each lane run sends 296 PRBS7 bits, compares the bits
received from 18 ns on and measures the eye over 213 bits at the receiver
pad, so it shows that the lane carries data at each corner, not a low error
rate. The Transistor lane document (Results) gives the lane's figures at tt,
ss and ff from the run on commit 30cfb78, read from its lane folders: the
codes trained at each corner, the eye, the slicer clocks and the energy of
each supply. The byte logic went through the stock OpenROAD flow in the same
run (the flow bench, see Byte logic, Implementation), which reported 20,871
cells and 33.3 % utilisation of the core after 1393 s of wall time.

Two figures come from no sign-off row:

| Figure | Value | Run | Source |
|---|---|---|---|
| Channel loss at 1 GHz | 9.000 dB (model), 9.003 dB DQS and 9.076 dB DQ (SPICE netlist) | `pytest -s tests/test_channel.py` on commit 72ba47d | model |
| Far-end crosstalk from both neighbours, PRBS7 | 2.67 % of the swing, against at most 5 % | same run | model |

The design-review runs are sign-off decks with rows of the project's own at
tt, ss and ff, and the block documents describe them: DQ driver (ZQ step and
span, phase taps, handover), Strobe and receiver (dqsdly, VREF settling,
strobe receiver start-up and R3, slicer), Transmit clock and serial path
(launch path, unit window, reset sweep), ZQ calibration, Lane model and Byte
logic. Their figures are rows of the Sign-off results page.

The Eisq DQ write lane datasheet is written as a user guide. It gives the
ports, codes and registers, links the results, and sets the choices beside
the published 65 nm design they come from. The Sweeps document records the
longer sweeps on the model and over mismatch (statistical eye and bathtub,
PRBS15 over 16.8 million bits a corner, the VREF and strobe margin map, the
reach curve and the calib rows over 30 mismatch samples).

![drvout layout, drawn by make layout-plot on commit f58985c](doc/drvout_layout.png)

The eyes below are the ones that the lane bench drew in the whole `.ci/run` on
commit 7917f54, before the logic rated the equaliser pairs. The training trace
and the margin scans were drawn by `python3 benches/plots.py` from that run's
lane folders (the model parameters and training results of each corner). The
channel loss was drawn by `python3 -m model.channel --plot` on commit d65ba69, with the
laminate channel at 1041.9 mm and 150 mm beside the specified one.

![Eye at the receiver pad, trained lane at tt](doc/eye_tt.png)

![Eye at the receiver pad, trained lane at ss](doc/eye_ss.png)

![Eye at the receiver pad, trained lane at ff](doc/eye_ff.png)

![Training on the lane model at tt](doc/training_trace.png)

![Margin scans on the lane model at the trained codes](doc/margin_scans.png)

![Channel loss](doc/channel_loss.png)

## Run times

The times below come from the `.ci/run` on a clean clone of commit 6fee126
(8 cores whose CPUs read AMD EPYC family 23 model 1, one thread per ngspice
run, six sign-off jobs for eisq and three for drvout beside them, the flow
bench on eight threads as one of the six, the tests beside them), on the
extracted drvout. On this machine each process takes up to about twice the
CPU time of the run on commit d07dcb7, whose figures are in the last column.
The launch deck then still ran its three fine codes in three runs; the run on
commit 60f5d44 has the one-run deck (design notes, Run time).

| Step | tt | ss | ff | Budget | d07dcb7, tt / ss / ff |
|---|---|---|---|---|---|
| Transistor lane, ngspice alone | 1574 CPU s | 1519 CPU s | 1674 CPU s | 20 CPU min | 1029 / 978 / 1093 CPU s |
| Whole lane bench (block runs, training, dqsrx run, lane) | 2128 CPU s | 2069 CPU s | 2248 CPU s | | 1427 / 1371 / 1468 CPU s |
| Training on the model (RTL in Icarus), inside the lane bench | 187.5 CPU s | 177.9 CPU s | 187.9 CPU s | 3 CPU min | 228 / 233 / 215 CPU s |
| Model bench (block runs and the model's figures) | 345 CPU s | 311 CPU s | 342 CPU s | 5 CPU min | 175 / 191 / 187 CPU s |
| Calib bench, one run (ZQ loop on transistors, impedance, slicer) | 220 to 415 CPU s at every point and sample | | | 1 CPU min | 122 to 162 CPU s |
| Logic bench (six cocotb runs side by side) | 367 s wall, 1401 CPU s | | | | 645 s wall, 1666 CPU s |
| Seed cases (ten cocotb runs side by side) | 833 s wall, 2171 CPU s | | | | 731 s wall, 2554 CPU s |
| Flow bench (stock flow and timing at both corners) | 3150 s wall, 10459 CPU s | | | | 2280 s wall, 6654 CPU s |
| Launch deck, three runs of 11 ns, at a corner or a supply and temperature point | 541 to 701 s | 532 to 737 s | 550 to 631 s | | |
| Window deck | 317 s | 313 s | 348 s | | |
| Reset sweep | 922 s | 945 s | 993 s | | |
| Peak memory of a lane | 4318 MB | 4318 MB | 4318 MB | | |

The calib bench waits 48 words a trial (96 on the pull-down) with the spare
slicer strobed throughout (ZQ calibration), and it runs at eight supply and
temperature points and eight mismatch samples besides the corners. The seed
cases (``benches/logic.py --seeds``) run as a bench of their own beside the
logic bench. A training took 531.5 CPU s at tt on this machine before the
byte's receivers decided side by side (design notes, Run time).

In that run eisq's benches took 5997 s of wall time and its four faults
979 s, while drvout's sign-off ran beside them, and the whole run took 7031 s
(`ci: whole run took 7031 s`), ending with SIGNOFF OPEN on both configurations
(Sign-off results). The whole run on commit 60f5d44 stopped after 6771 s, because the reset
sweep at ff passed its 20-minute time-out, which is now 40 minutes (design
notes, Run time). The run on
commit 983d0a1 was stopped at 7200 s; the run on commit d07dcb7 took 5590 s on
the machine before. Training misses its 3 CPU minutes, calib its 1 CPU minute,
the lane its 20 and the model bench its 5 CPU minutes on this machine, and the
whole run the plan's 30 minutes, so they stand in `signoff/pending`. The
design notes (Run time) give the lane's cost before and after each change,
and each bench's peak memory.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block per file, each a SPICE subcircuit with the reason for its sizes beside the devices |
| `layout/` | The gdstk script that draws drvout, and its picture |
| `rtl/` | The byte logic and the ZQ loop (SystemVerilog) |
| `benches/` | Sign-off decks of the blocks (`*.sp`, with `*_post.py` where a figure needs Python), the lane, model, calib and logic benches, training and plots |
| `model/` | Channel, lane model and its block runs (`characterise.py`), the drive-slice stimulus (`stimulus.py`), measurements, PRBS, the kit header and the sizing tables |
| `explore/` | Python block benches for exploring (driver levels, passives, energy and set-up, the receiver's dqssel, VREF and slicer runs, the transmit path); no sign-off bench uses them, and nothing in `benches/` or `model/` imports them |
| `signoff/` | Sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests, the logic bench's cocotb modules (`tests/logic/`), the planted faults (`tests/faults/`) and inputs written here (`tests/cases/`, including the model parameter files that `python3 -m model.characterise` wrote) |
| `doc/` | The datasheet, block documents, sweep results, design notes, design review, the logic's user guide and plots |
| `flow/` | The byte logic's OpenROAD configuration, SDC and run script |
