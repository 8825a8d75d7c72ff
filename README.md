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

 ck0..ck315 -> clkbuf -> dqssel (pos 0) -> dqsdly x4 (code 64) -> clkbuf -+-> div2 -> wordreg -> ser2 x4 -> eqctl -> predrv x4 -> drvout -> pad ==+
                                        (DQ launch delay)                 +-> unit windows ------------------------------> predrv x4             |
 ck0..ck315 -> clkbuf -> dqssel (dqs_sel) -> dqsdly x4 (dqs_dly) -> clkbuf -+-> div2 held in reset (dummy load)                                    |
                                                                            +-> unit windows, data 1010 -> predrv x4 -> drvout -> pad ==+       |
                                                                   channel_dqs (150 mm + connector) <-----------------------------------+       |
                                                                   channel_dq  (150 mm + connector, two neighbours) <---------------------------+
 far end:  pad + 1 pF + term (48 ohm to VDD) -> dqsrx (own RC mean) -> clke, clko
           pad + 1 pF + term (48 ohm to VDD) -> slicer even (clke), slicer odd (clko) <- vref (6-bit ladder)
 zqcal:    replica unit at 240 ohm, VDD/2 reference, swap switches, spare slicer, RZQ to ground
 logic:    rtl/eisq_byte.sv (8 DQs and one strobe): PRBS7/15 generator and checker, 16:8 stage,
           registers, sequencer with ZQ (rtl/zq_loop.sv), strobe and equaliser search, VREF centring
```

## Getting started

On a fresh machine, two commands install the Python packages and run the
tests:

```
make setup    # the packages pinned in requirements.txt, into .venv
make test     # pytest on tests/
```

`time make test` ran 310 tests in 65 s of wall time, on 8 cores with other
runs beside it. The main job is the transistor lane at one corner, which
takes over an hour (see Run times), and `make check` is the whole sign-off
that CI runs:

```
make lane CORNER=tt   # block runs, training on the model, then the transistor lane
make check            # the tests, then signoff run on signoff/drvout.toml and signoff/eisq.toml
```

The whole `.ci/run` on a clean clone of commit 4697eb5 took 5831 s. The
project needs the tools below, and the last column says where each comes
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
| OpenROAD-flow-scripts | `make flow` only | the machine, at `$FLOW_HOME` |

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
make train CORNER=tt   # training alone, writing build/train/tt/codes.json
make plots             # layout picture, channel loss, training trace and margin scans from build/lane
make sweeps            # statistical eye, PRBS15, margin map and reach on the model, calib over 30 samples
make flow              # the byte logic through the stock OpenROAD flow, timed at slow and fast
```

`python3 benches/train.py --model PARAMS.json --out CODES.json` trains on any
model parameter file, and `python3 benches/lane.py --corner C --codes
CODES.json` runs the lane on a training result.

## Results

Each figure names its run and its source. Schematic figures come from
hand-written SPICE on the PDK's models, with junction areas and estimated wire
loads. Extracted figures come from runs in which the output stage, drvout, is
the Magic extraction of its layout (capacitance only, with the fingers of each
leg merged), and every other block is its schematic. Model figures come from
the Python lane model, whose parameters are block runs at the same corner on
the same netlists. `signoff/pending` lists every row that is not met or not
built.

The transistor lane runs the codes that the byte logic found on the model at
the same corner. The figures come from the sign-off `lane` bench
(`benches/lane.py --train`) in the whole `.ci/run` on a clean clone of
commit 309ba2c. Each run sent 376 PRBS7 bits and compared the bits received
from 56 ns on. The eye is measured over 216 bits at the receiver pad.

| Figure | Limit | Value | Source |
|---|---|---|---|
| PRBS7 errors through the 9 dB channel, tt | 0, at least 254 bits compared | 0 in 268 bits | extracted drvout |
| PRBS7 errors, ss | 0, at least 254 bits | 0 in 266 bits | extracted drvout |
| PRBS7 errors, ff | 0, at least 254 bits | 0 in 268 bits | extracted drvout |
| Eye height at the receiver pad, ss | at least 120 mV | 300 mV | extracted drvout |
| Eye width at the receiver pad, ss | at least 0.5 UI (0.6 stretch) | 0.79 UI | extracted drvout |
| Eye at the receiver pad, tt / ff | | 308 mV, 0.78 UI / 266 mV, 0.71 UI | extracted drvout |
| Energy, DQ transmit and receive with termination, strobe over 8 bits, tt | at most 40 pJ/bit | 17.6 pJ/bit | extracted drvout |
| Energy, ss / ff | at most 40 pJ/bit | 15.8 / 19.7 pJ/bit | extracted drvout |
| Model eye height against the lane, tt / ss / ff | within 20 % | 2.1 % / 1.2 % / 6.4 % | model against the lane, both on the extracted drvout |
| Trained codes, tt | | ZQ 27/26, strobe 0/79, amplitude 2, phase 1, VREF 40 | RTL on the model |
| Trained codes, ss | | ZQ 36/43, strobe 1/34, amplitude 2, phase 1, VREF 36 | RTL on the model |
| Trained codes, ff | | ZQ 19/16, strobe 0/87, amplitude 2, phase 0, VREF 43 | RTL on the model |
| drvout output capacitance, tt / ss / ff | at most 1.0 pF | 2.30 / 2.40 / 2.20 pF (missed, in `signoff/pending`) | extracted drvout, `make cap` on commit fc30046 |
| drvout DRC and LVS | clean | clean, 56067 um2 | `signoff run signoff/drvout.toml --only drc,lvs` on commit fc30046 |

![drvout layout, drawn by make layout-plot on commit 766b224 (the stage of commit fc30046)](doc/drvout_layout.png)

A run of a few hundred bits shows that the lane carries data at each corner,
not a low error rate. The model's margin scans below give the error-free span
of VREF and strobe codes at the trained codes, each point over 254 bits with
the model's Gaussian noise and jitter.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| Driver impedance after ZQ, PU / PD, tt | 43.2 to 52.8 ohm | 48.50 / 48.22 ohm (codes 26 / 26) | calib bench in the whole `.ci/run` on commit 309ba2c | zqcal, slicer and pad schematics, extracted drvout, ZQ logic in Icarus |
| Driver impedance after ZQ, PU / PD, ss | 43.2 to 52.8 ohm | 48.64 / 48.56 ohm (codes 36 / 43) | calib bench, same run | as above |
| Driver impedance after ZQ, PU / PD, ff | 43.2 to 52.8 ohm | 47.47 / 47.62 ohm (codes 19 / 16) | calib bench, same run | as above |
| Driver impedance after ZQ over 8 mismatch samples at tt | 43.2 to 52.8 ohm | PU 47.04 to 49.19, PD 46.61 to 49.07 ohm | calib bench, same run | as above |
| Data slicer offset sigma, 8 samples (stretch) | printed only | 8.05 mV at tt | calib bench, same run | schematic |
| Amplitude de-emphasis range, ss | at least 6 dB | 9.50 dB (code 5) | model bench in the whole `.ci/run` on commit 309ba2c | edge runs on the extracted drvout |
| Phase-tap falling-edge shift range, ss | at least 60 ps | 93.1 ps (code 3, after four ones) | model bench, same run | edge runs on the extracted drvout |
| Eye height at 1e-12 through a 13 dB channel (216.7 mm), ss (stretch) | at least 50 mV | 124.9 mV, with 0.29 mV rms slicer noise and 2 ps rms assumed jitter | model bench, same run | model (estimate) on block runs of the extracted drvout |
| Logic bench failures | 0 | 0 (14 cases and the reset test) | logic bench in the whole `.ci/run` on commit 309ba2c | RTL in Icarus around the model |
| Closed channel ends in fail | flag 1 | 1, cause "no equaliser code opens the channel" | logic bench, same run | RTL around the model |
| Outputs unknown after reset | 0 | 0 | logic bench, same run (Icarus reset test) | RTL |
| Channel loss at 1 GHz | 9.0 dB | 9.000 dB (model), 9.003 dB DQS and 9.076 dB DQ (SPICE netlist) | `pytest -s tests/test_channel.py` on commit 72ba47d | model |
| Far-end crosstalk from both neighbours, PRBS7 | at most 5 % of the swing | 2.67 % | same run | model |

The design-review runs are sign-off decks with rows of the project's own at
tt, ss and ff. The block documents give their figures: DQ driver (ZQ step and
span, phase taps, handover), Strobe and receiver (dqsdly, VREF settling,
strobe receiver start-up and R3, slicer), Transmit clock and serial path
(launch path, unit window, reset sweep), ZQ calibration, Lane model and Byte
logic. The misses among them (handover overlap, dqsdly rise and fall, and the
launch path at fine code 127 and over supply and temperature) stand in
`signoff/pending` with their figures. Each names the records of its three
attempts in `signoff/attempts` as `out_of_reach` in `signoff/eisq.toml`, and
sign-off reports it as unmet and recorded as out of reach. The byte logic has
been taken through the kit's stock OpenROAD flow up to detailed routing
(`make flow`, see Byte logic, Implementation). It misses the 8 ns word clock at the
slow corner by 10.5 ns (`make flow` on commit e14485f), and its route does not
finish within the time CI allows, so the eight flow rows stand in
`signoff/pending` and the flow bench is not yet part of sign-off.

The Eisq DQ write lane datasheet is written as a user guide. It gives the
ports, codes and registers, the results at tt, ss and ff with their runs and
sources, and the choices set beside the published 65 nm design they come
from. The Sweeps document records the longer sweeps on the model and over
mismatch (statistical eye and bathtub, PRBS15 over 16.8 million bits a
corner, the VREF and strobe margin map, the reach curve and the calib rows
over 30 mismatch samples).

The pictures below come from earlier runs than the tables above, so their
figures differ slightly. The tt and ss eyes (306 mV, 0.77 UI and 298 mV,
0.79 UI) come from `signoff sim signoff/eisq.toml lane --corner C` on commit
24f21d8 and the ff eye (265 mV, 0.72 UI) from the whole `.ci/run` on commit
3cd2224, all on the extracted drvout. The training trace and the margin scans
were drawn by `make plots` from the lane runs of `benches/lane.py --train` on
commit b3072f9, on the schematic before drvout was drawn. The channel loss
was drawn by `python3 -m model.channel --plot` on commit 8ae8887.

![Eye at the receiver pad, trained lane at tt](doc/eye_tt.png)

![Eye at the receiver pad, trained lane at ss](doc/eye_ss.png)

![Eye at the receiver pad, trained lane at ff](doc/eye_ff.png)

![Training on the lane model at tt](doc/training_trace.png)

![Margin scans on the lane model at the trained codes](doc/margin_scans.png)

![Channel loss](doc/channel_loss.png)

## Run times

Every time below was taken on 8 cores, one thread per ngspice run, with the
corners in parallel beside other work, and on the extracted drvout unless the
row says otherwise.

| Step | tt | ss | Budget | Run |
|---|---|---|---|---|
| Block runs for the model (`model.characterise`) | 303 CPU s | 301 CPU s | | lane bench, `signoff sim` on commit 24f21d8 |
| Model bench (block runs and the model's figures) | 304 CPU s | 316 CPU s | 5 CPU min | whole `.ci/run` on commit 4697eb5 |
| Training on the model (RTL in Icarus) | 219 CPU s | 218 CPU s | 3 CPU min | commit not recorded |
| Transistor lane, ngspice | 4003 CPU s | 3427 CPU s | 20 CPU min | whole `.ci/run` on commit 4697eb5 |
| Whole lane bench, wall | 4811 s | 4309 s | | lane bench, `signoff sim` on commit 24f21d8 |
| drvout sign-off (DRC, LVS, extraction, output capacitance at three corners, layout fault) | 3 min 15 s wall with three jobs | | | commit not recorded |
| Logic bench (four cocotb runs side by side) | 293 s wall, 1080 CPU s | | | commit not recorded, schematic block runs |
| Calib bench, 8 mismatch samples | 3 min 6 s wall | | 1 CPU min a run | commit not recorded |

On the schematic the transistor lane took about 1830 to 2190 CPU s a corner.
The extracted stage has twice as many transistors as the schematic had when a
segment of slices was one instance, and it adds about 5200 capacitors. Two
lanes on Magic's netlist as written, with one transistor per finger, ran out
of memory beside the other runs (6.5 GB a lane), which is why the lane uses
the netlist with merged fingers (5.1 GB).

The whole `.ci/run` on a clean clone of commit 4697eb5 took 5831 s (97
minutes) and passed with SIGNOFF OPEN on both configurations. eisq's benches
took 5195 s and its faults 545 s, and drvout's sign-off ran beside them. Its
transistor lanes took 4003, 3427 and 3794 CPU s at tt, ss and ff, and the
model bench 296 to 316 CPU s a corner. The run on commit 309ba2c took 7371 s,
over CI's 120 minutes, because drvout's capacitance bench then simulated
Magic's netlist with one transistor per finger (644 s) and the lift-gate fault
reran the model bench at ss. That fault stands in `signoff/pending`. The last
line of `build/ci.log` gives the time of each run. The
lane, training, model bench and CI time miss their budgets and stand in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block per file, each a SPICE subcircuit with the reason for its sizes beside the devices |
| `layout/` | The gdstk script that draws drvout, and its picture |
| `rtl/` | The byte logic and the ZQ loop (SystemVerilog) |
| `benches/` | Sign-off decks of the blocks (`*.sp`, with `*_post.py` where a figure needs Python), the lane, model, calib and logic benches, training and plots |
| `model/` | Channel, lane model and its block runs (`characterise.py`), measurements, PRBS, the kit header and the sizing tables |
| `signoff/` | Sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests, the logic bench's cocotb modules (`tests/logic/`), the planted faults (`tests/faults/`) and inputs written here (`tests/cases/`, including the model parameter files that `python3 -m model.characterise` wrote) |
| `doc/` | The datasheet, block documents, sweep results, design notes, design review, the logic's user guide and plots |
| `flow/` | The byte logic's OpenROAD configuration, SDC and run script |
