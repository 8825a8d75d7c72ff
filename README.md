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

## Results

Each figure names its source. Schematic figures come from hand-written SPICE
on the PDK's models, with junction areas and estimated wire loads. Model
figures come from the Python lane model, whose parameters are block runs on
the same schematics at the same corner. No block is drawn yet, so no figure
comes from an extracted layout. `signoff/pending` lists every row that is not
met or not built.

The transistor lane runs the codes that the byte logic found on the model at
the same corner. These figures come from `benches/lane.py --train --corner C`
on commit b3072f9, run once at each corner outside sign-off (the three corners
in parallel), which is the command of the sign-off `lane` bench. Each run sent
376 PRBS7 bits and compared the bits received from 56 ns on. The eye is
measured over 216 bits at the receiver pad.

| Figure | Limit | Value | Source |
|---|---|---|---|
| PRBS7 errors through the 9 dB channel, tt | 0, at least 254 bits compared | 0 in 268 bits | schematic |
| PRBS7 errors, ss | 0, at least 254 bits | 0 in 266 bits | schematic |
| PRBS7 errors, ff | 0, at least 254 bits | 0 in 268 bits | schematic |
| Eye height at the receiver pad, ss | at least 120 mV | 302 mV | schematic |
| Eye width at the receiver pad, ss | at least 0.5 UI (0.6 stretch) | 0.73 UI | schematic |
| Eye at the receiver pad, tt / ff | | 329 mV, 0.80 UI / 288 mV, 0.72 UI | schematic |
| Energy, DQ transmit and receive with termination, strobe over 8 bits, tt | at most 40 pJ/bit | 17.2 pJ/bit (termination 7.1, DQ transmit with its launch delay 7.7, DQ receive 0.39, strobe share 2.0) | schematic |
| Model eye height against the lane, tt / ss / ff | within 20 % | 2.5 % (337 against 329 mV) / 2.5 % (310 against 302 mV) / 6.3 % (306 against 288 mV) | model against schematic |
| Trained codes, tt | | ZQ 27/27, strobe 0/79, amplitude 2, phase 1, VREF 38 | RTL on the model |
| Trained codes, ss | | ZQ 37/45, strobe 1/32, amplitude 2, phase 0, VREF 37 | RTL on the model |
| Trained codes, ff | | ZQ 19/16, strobe 0/88, amplitude 2, phase 0, VREF 43 | RTL on the model |

A run of a few hundred bits shows that the lane carries data at each corner,
not a low error rate. The model's margin scans below give the error-free span
of VREF and strobe codes at the trained codes, each point over 254 bits with
the model's Gaussian noise and jitter.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| Driver impedance after ZQ, PU / PD, tt | 43.2 to 52.8 ohm | 48.71 / 48.72 ohm (codes 26 / 26) | `signoff sim signoff/eisq.toml calib --corner tt` | schematic, ZQ logic in Icarus on the zqcal transistors |
| Driver impedance after ZQ, PU / PD, ss | 43.2 to 52.8 ohm | 48.95 / 49.42 ohm (codes 36 / 43) | calib bench, `--corner ss` | schematic |
| Driver impedance after ZQ, PU / PD, ff | 43.2 to 52.8 ohm | 47.75 / 47.95 ohm (codes 19 / 16) | calib bench, `--corner ff` | schematic |
| Driver impedance after ZQ over 8 mismatch samples at each corner | 43.2 to 52.8 ohm | PU 47.01 to 49.59, PD 47.40 to 49.38 ohm | calib bench, `--samples 8` | schematic |
| Data slicer offset sigma, 8 samples (stretch) | printed only | 8.05 mV at tt | calib bench | schematic |
| Amplitude de-emphasis range, ss | at least 6 dB | 9.88 dB (code 5) | `signoff sim signoff/eisq.toml model --corner ss` | schematic edge runs |
| Phase-tap falling-edge shift range, ss | at least 60 ps | 97.3 ps (code 3, after four ones) | model bench, `--corner ss` | schematic edge runs |
| Eye height at 1e-12 through a 13 dB channel (217 mm), ss (stretch) | at least 50 mV | 129 mV, with 0.29 mV rms slicer noise and 2 ps rms assumed jitter | model bench, `--corner ss` | model (estimate) |
| Logic bench failures | 0 | 0 (14 cases and the reset test) | `signoff sim signoff/eisq.toml logic` | RTL in Icarus around the model |
| Closed channel ends in fail | flag 1 | 1, cause "no equaliser code opens the channel" | logic bench | RTL around the model |
| Outputs unknown after reset | 0 | 0 | logic bench, Icarus reset test | RTL |
| Channel loss at 1 GHz | 9.0 dB | 9.000 dB (model), 9.003 dB DQS and 9.076 dB DQ (SPICE netlist) | `tests/test_channel.py` | model |
| Far-end crosstalk from both neighbours, PRBS7 | at most 5 % of the swing | 2.67 % | `tests/test_channel.py` | model |

The design-review runs are sign-off decks with rows of the project's own at
tt, ss and ff. Their figures, from `signoff sim` on the schematics, are in the
block documents: `doc/driver.rst` (ZQ step and span, phase taps, handover),
`doc/receiver.rst` (dqsdly, VREF settling, strobe receiver start-up and R3,
slicer), `doc/txpath.rst` (launch path, unit window, reset sweep),
`doc/calibration.rst`, `doc/model.rst` and `doc/logic.rst`. The misses among
them (handover overlap, dqsdly rise and fall, window setup at ss, the launch
path at fine code 127) stand in `signoff/pending` with their figures.

![Eye at the receiver pad, trained lane at tt](doc/eye_tt.png)

![Eye at the receiver pad, trained lane at ss](doc/eye_ss.png)

![Eye at the receiver pad, trained lane at ff](doc/eye_ff.png)

![Training on the lane model at tt](doc/training_trace.png)

![Margin scans on the lane model at the trained codes](doc/margin_scans.png)

![Channel loss](doc/channel_loss.png)

## Run times

These come from the lane runs above (8 cores, one thread per ngspice run,
the three corners in parallel beside other work) and from `signoff sim` runs
of the other benches.

| Step | tt | ss | ff | Budget |
|---|---|---|---|---|
| Block runs for the model (`model.characterise`) | 147 CPU s | 146 CPU s | 160 CPU s | 5 CPU min (model bench) |
| Training on the model (RTL in Icarus) | 248 CPU s | 254 CPU s | 247 CPU s | 3 CPU min |
| Transistor lane, ngspice | about 2190 CPU s | about 1830 CPU s | about 2090 CPU s | 20 CPU min |
| Whole lane bench, wall | 2580 s | 2230 s | 2500 s | |
| Logic bench (four cocotb runs side by side) | 293 s wall, 1080 CPU s | | | |
| Calib bench | 38 to 50 CPU s a run | | | 1 CPU min |

In a whole `.ci/run` on a clean clone of commit d0f4faa (eight jobs at a
time), the ss lane bench gave the same figures as above in 2893 s of wall
time (block runs 189 CPU s, training 304 CPU s, lane 2279 s wall). The tt and
ff lanes of that run were killed by the kernel for want of memory, and the
calib bench failed on the case of its run folder's name. Both are mended:
sign-off now runs five jobs at a time, and the calib bench names its logic
image relative to its run folder. The whole CI run with these changes has not
been timed. It is expected between 70 and 90 minutes, against the aim of 30,
and the last line of `build/ci.log` gives the time of each run.

Training and the transistor lane miss their CPU budgets, and both stand in
`signoff/pending` with the CI time.

## Getting started

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/eisq.toml` runs every bench at every corner and judges each figure against the limits of the specification, and `signoff run signoff/drvout.toml` signs off the drawn output stage (DRC, LVS, extraction and its row). Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`. |
| ngspice 45 | Every circuit simulation, one thread per run, and the ZQ loop through d_cosim |
| Icarus Verilog | The byte logic under cocotb and inside ngspice (d_cosim) |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | Device models, from `libs.tech/combined` |
| Python 3.11 | Benches, model, measurements and the drvout layout script, with the packages pinned in `requirements.txt` (numpy, scipy, scikit-rf, gdstk, matplotlib with pillow, pytest, cocotb) |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the drawn output stage, which `signoff` runs |

After `make setup`, which installs the pinned Python packages into `.venv`, you
run the parts with these targets:

```
make layout            # draw drvout into build/layout/drvout.gds
make drvout            # signoff run signoff/drvout.toml: DRC, LVS, extraction, output capacitance
make cap CORNER=ss     # the output capacitance of the extracted stage at one corner
make lane CORNER=tt    # block runs, training on the model, then the transistor lane
make model CORNER=ss   # block runs and the model's figures
make calib CORNER=tt   # ZQ logic on the zqcal transistors and the driver impedance
make logic             # the logic bench around the model and the reset test
make train CORNER=tt   # training alone, writing build/train/tt/codes.json
make plots             # layout picture, channel loss, training trace and margin scans from build/lane
make check             # the tests, then signoff run on signoff/drvout.toml and signoff/eisq.toml whole
```

`python3 benches/train.py --model PARAMS.json --out CODES.json` trains on any
model parameter file, and `python3 benches/lane.py --corner C --codes
CODES.json` runs the lane on a training result. `.ci/run` installs what it uses
and runs `make check` on a clean clone.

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
| `doc/` | Block documents, design notes, design review, the logic's user guide and plots |
