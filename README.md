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
corner, which takes about 30 minutes with its block runs and training (see
Run times), and `make check` is the whole sign-off that CI runs:

```
make lane CORNER=tt   # block runs, training on the model, then the transistor lane
make check            # the tests, then signoff run on signoff/drvout.toml and signoff/eisq.toml
```

The whole `.ci/run` on a clean clone of commit 14c2d4b took 3517 s, with the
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
make train CORNER=tt   # training alone, writing build/train/tt/codes.json
make plots             # layout picture, channel loss, training trace and margin scans from build/lane
make sweeps            # statistical eye, PRBS15, margin map and reach on the model, calib over 30 samples
make flow              # the byte logic through the stock OpenROAD flow, timed at slow and fast
make cells             # the byte logic's cells by module (Yosys, hierarchy kept)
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
the same corner. The figures below come from the whole `.ci/run` on a clean
clone of commit 7917f54, unless a row names another run. Each lane run sent
296 PRBS7 bits and compared the bits received from 18 ns on, and the eye is
measured over 213 bits at the receiver pad.

| Figure | Limit | Value | Source |
|---|---|---|---|
| PRBS7 errors through the 9 dB channel, tt | 0, at least 254 bits compared | 0 in 264 bits | extracted drvout |
| PRBS7 errors, ss | 0, at least 254 bits | 0 in 262 bits | extracted drvout |
| PRBS7 errors, ff | 0, at least 254 bits | 0 in 264 bits | extracted drvout |
| Eye height at the receiver pad, ss | at least 120 mV | 309 mV | extracted drvout |
| Eye width at the receiver pad, ss | at least 0.5 UI (0.6 stretch) | 0.80 UI | extracted drvout |
| Eye at the receiver pad, tt / ff | | 313 mV, 0.79 UI / 290 mV, 0.77 UI | extracted drvout |
| Energy, DQ transmit and receive with termination, strobe over 8 bits, tt | at most 40 pJ/bit | 17.5 pJ/bit | extracted drvout |
| Energy, ss / ff | at most 40 pJ/bit | 15.9 / 19.9 pJ/bit | extracted drvout |
| Model eye height against the lane, tt / ss / ff | within 20 % | 2.9 % / 1.6 % / 5.5 % | model against the lane, both on the extracted drvout |
| Trained codes, tt | | ZQ 27/26, strobe 0/79, amplitude 2, phase 1, VREF 39 | RTL on the model |
| Trained codes, ss | | ZQ 36/43, strobe 0/70, amplitude 2, phase 1, VREF 35 | RTL on the model |
| Trained codes, ff | | ZQ 19/16, strobe 0/88, amplitude 2, phase 1, VREF 42 | RTL on the model |
| drvout output capacitance, tt / ss / ff | at most 1.0 pF | 1.94 / 2.03 / 1.84 pF (missed, recorded out of reach in `signoff/pending`) | extracted drvout, drvout sign-off in the same run |
| drvout DRC and LVS | clean | clean, 50293 um2 | drvout sign-off in the same run |

![drvout layout, drawn by make layout-plot on commit f58985c](doc/drvout_layout.png)

The whole `.ci/run` on a clean clone of commit 30cfb78 trained with the
logic that rates each DQ's equaliser pairs by margin at the centred strobe and
centres the strobe once more after the VREF step (Byte logic, Training), and
gave the lane figures below, on the extracted drvout with every other block
from its schematic (codes from the RTL trained on the model). Beside it are
the run on commit d6ea75e (the rating without the last centring) and the run
on commit 14c2d4b (before the rating). The table above and the eye pictures
are from the run on commit 7917f54.

| Figure | tt, 30cfb78 / d6ea75e / 14c2d4b | ss, 30cfb78 / d6ea75e / 14c2d4b | ff, 30cfb78 / d6ea75e / 14c2d4b |
|---|---|---|---|
| PRBS7 errors, bits compared | 0 in 264 each | 0 in 262 each | 0 in 264 each |
| Eye height at the receiver pad | 312.3 / 312.1 / 285.6 mV | 302.7 / 300.0 / 300.2 mV | 289.2 / 289.3 / 289.5 mV |
| Eye width at the receiver pad | 0.79 / 0.78 / 0.74 UI | 0.82 / 0.81 / 0.81 UI | 0.75 / 0.75 / 0.76 UI |
| Energy | 18.3 / 18.3 / 18.2 pJ/bit | 16.7 / 16.6 / 16.6 pJ/bit | 20.8 / 20.8 / 20.8 pJ/bit |
| Model eye height against the lane | 3.2 / 3.3 / 4.9 % | 2.3 / 2.6 / 2.5 % | 5.2 / 5.2 / 5.1 % |
| Trained codes, DQ 0 (ZQ, strobe, amplitude, phase, VREF) | 27/26, 1/36, 2, 1, 39 / 27/26, 1/34, 2, 1, 39 / 27/26, 0/82, 2, 0, 41 | 36/43, 1/37, 2, 2, 35 / 36/43, 1/36, 2, 1, 36 / 36/43, 1/36, 2, 1, 35 | 19/16, 0/80, 2, 1, 41 / 19/16, 0/81, 2, 1, 41 / 19/16, 0/83, 2, 1, 41 |

At tt the logic before the rating had left DQ 0 at phase code 0, whose model
eye at 1e-12 is about 7 % below the best pair's, and its pad eye was 26 mV
lower.

A run of a few hundred bits shows that the lane carries data at each corner,
not a low error rate. The model's margin scans below give the error-free span
of VREF and strobe codes at the trained codes, each point over 254 bits with
the model's Gaussian noise and jitter.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| Driver impedance after ZQ, PU / PD, tt | 43.2 to 52.8 ohm | 48.49 / 48.23 ohm (codes 26 / 26) | calib bench in the whole `.ci/run` on commit 7917f54 | zqcal, slicer and pad schematics, extracted drvout, ZQ logic in Icarus |
| Driver impedance after ZQ, PU / PD, ss | 43.2 to 52.8 ohm | 48.64 / 48.63 ohm (codes 36 / 43) | calib bench, same run | as above |
| Driver impedance after ZQ, PU / PD, ff | 43.2 to 52.8 ohm | 47.44 / 47.53 ohm (codes 19 / 16) | calib bench, same run | as above |
| Driver impedance after ZQ over 8 mismatch samples at tt | 43.2 to 52.8 ohm | PU 46.99 to 49.22, PD 46.86 to 48.56 ohm | calib bench, same run | as above |
| Data slicer offset sigma, 8 samples (stretch) | printed only | 8.05 mV at tt | calib bench, same run | schematic |
| Amplitude de-emphasis range, ss | at least 6 dB | 9.60 dB | model bench in the whole `.ci/run` on commit 7917f54 | edge runs on the extracted drvout |
| Phase-tap falling-edge shift range, ss | at least 60 ps | 91.4 ps | model bench, same run | edge runs on the extracted drvout |
| Eye height at 1e-12 through a 13 dB channel (216.7 mm), tt / ss / ff (stretch) | at least 50 mV | 125.7 / 124.1 / 120.4 mV, with 0.29 mV rms slicer noise (ss) and 2 ps rms assumed jitter | model bench, same run | model (estimate) on block runs of the extracted drvout |
| Logic bench failures | 0 | 0 (16 cases and the reset test) | logic bench in the `.ci/run` on commit 30cfb78 | RTL in Icarus around the model files of `tests/cases`, written from the present netlists |
| Trainings at five receiver seeds at tt and ss with a DQ below 97 % of the best code's model eye, or the strobe more than two codes from the model's centre | 0 | 0 of 10 (every DQ at 98.9 % or more, every strobe within one code) | seed-case bench, same run | RTL around the model |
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
sign-off reports it as unmet and recorded as out of reach. The byte logic goes
through the kit's stock OpenROAD flow in sign-off (the flow bench, see Byte
logic, Implementation): `benches/flow.py` on six threads, on the logic of the
commit that adds this text, routed it with no violation and worst setup slack of
0.210 ns at the slow corner and 1.979 ns at the fast, hold slack 0.289 and
0.090 ns, with the 5 % derate, 20,871 cells, in 1096 s.

The Eisq DQ write lane datasheet is written as a user guide. It gives the
ports, codes and registers, the results at tt, ss and ff with their runs and
sources, and the choices set beside the published 65 nm design they come
from. The Sweeps document records the longer sweeps on the model and over
mismatch (statistical eye and bathtub, PRBS15 over 16.8 million bits a
corner, the VREF and strobe margin map, the reach curve and the calib rows
over 30 mismatch samples).

The eyes below are the ones that the lane bench drew in the same run as the
first table (the whole `.ci/run` on commit 7917f54). The training trace and
the margin scans were drawn by `python3 benches/plots.py` from that run's lane
folders (the model parameters and training results of each corner). The
channel loss was drawn by `python3 -m model.channel --plot` on commit 8ae8887.

![Eye at the receiver pad, trained lane at tt](doc/eye_tt.png)

![Eye at the receiver pad, trained lane at ss](doc/eye_ss.png)

![Eye at the receiver pad, trained lane at ff](doc/eye_ff.png)

![Training on the lane model at tt](doc/training_trace.png)

![Margin scans on the lane model at the trained codes](doc/margin_scans.png)

![Channel loss](doc/channel_loss.png)

## Run times

The times below come from the `.ci/run` on a clean clone of commit 30cfb78
(8 cores, one thread per ngspice run, five sign-off jobs for eisq and three
for drvout beside them, the flow bench on eight threads as one of the five),
on the extracted drvout. The window deck and the reset sweep were last timed
in the run on commit a1d54d5.

| Step | tt | ss | ff | Budget |
|---|---|---|---|---|
| Transistor lane, ngspice alone | 918 CPU s | 871 CPU s | 981 CPU s | 20 CPU min |
| Whole lane bench (block runs, training, dqsrx run, lane) | 1283 CPU s | 1209 CPU s | 1335 CPU s | |
| Training on the model (RTL in Icarus), inside the lane bench | 221 CPU s | 215 CPU s | 207 CPU s | 3 CPU min |
| Model bench (block runs and the model's figures) | 177 CPU s | 147 CPU s | 167 CPU s | 5 CPU min |
| Calib bench, one run (ZQ loop on transistors, impedance, slicer) | 107 to 138 CPU s at every point and sample | | | 1 CPU min |
| Logic bench (six cocotb runs side by side) | 407 s wall, 1350 CPU s | | | |
| Seed cases (ten cocotb runs side by side) | 458 s wall, 2238 CPU s | | | |
| Flow bench (stock flow and timing at both corners) | 1393 s wall, 5100 CPU s | | | |
| Window deck (commit a1d54d5) | 197 s | 190 s | 287 s | |
| Reset sweep (commit a1d54d5) | 464 s | 403 s | 409 s | |
| Peak memory of a lane | 4318 MB | 4318 MB | 4318 MB | |

The calib bench takes about four times as long as before because the ZQ loop
now waits 48 words a trial with the spare slicer strobed throughout (ZQ
calibration), and it runs at eight more supply and temperature points. The
seed cases (``benches/logic.py --seeds``, ten trainings of about 200 to 230 CPU s)
run as a bench of their own beside the logic bench.

In that run eisq's benches took 3498 s of wall time and its four faults
406 s, while drvout's sign-off ran beside them. The whole run took 3983 s (66
minutes), as the last line of CI's log (`ci: whole run took 3983 s`) gives,
and passed with SIGNOFF OPEN on both configurations: eisq 68 of 73 spec items met,
the five others (dqsdly_rise_fall and the four handover rows) unmet and in
`signoff/pending`. The run on commit d6ea75e was stopped by hand after 70
minutes, because its flow bench's detailed router held 80 metal-spacing
violations at the die's edge on the logic that rates the equaliser pairs; the
flow now places the logic at 30 % of the core with a placement density of
0.40 (Byte logic, Implementation). Training misses its 3 CPU minutes, calib
its 1 CPU minute and the whole run the plan's 30 minutes, so the three stand
in `signoff/pending`. The design notes (Run time) give the lane's cost before
and after each change, and each bench's peak memory.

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
