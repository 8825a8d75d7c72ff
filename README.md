# Eisq

Eisq is one DQ write lane of a DRAM interface in SKY130 at 1.8 V ±5 % and 0 to
105 °C. A quarter-rate, single-ended pseudo-open-drain (POD) transmitter and
its strobe write 2.0 Gb/s through a 150 mm board channel with 9 dB of loss at
1 GHz into a plain receiver terminated to VDD. The transmitter equalises with
one pull-up amplitude tap and four pull-down phase taps. Every block is a
hand-written SPICE subcircuit on the PDK's devices, and the whole lane is
simulated on transistors in ngspice.

```
 bench: ck0..ck315 (500 MHz, 45 deg apart), 8-bit words at 250 MHz, static codes

 ck0/90/180/270 -> clkbuf -> div2 -> ckw0..3 -> wordreg -> ser2 x4 -> eqctl -> predrv x4 -> drvout -> pad ==+
 ck0..ck315     -> clkbuf -> dqssel -> dqsdly x4 --------(1010)--------------> predrv x4 -> drvout -> pad ==+ |
                                                                                                           | |
                                                     channel_dqs (150 mm + connector) <-------------------+ |
                                                     channel_dq  (150 mm + connector, two neighbours) <-----+
 far end:  pad + 1 pF + term (48 ohm to VDD) -> dqsrx (own RC mean) -> clke, clko
           pad + 1 pF + term (48 ohm to VDD) -> slicer even (clke), slicer odd (clko) <- vref (6-bit ladder)
```

## Results

Every figure below comes from the schematic (hand-written SPICE on the PDK's
models, with junction areas and estimated wire loads). No block is drawn or
extracted yet, so none comes from an extracted layout, and none from the model.
The lane runs hand-set codes (see `doc/lane.rst`), and equalisation is off.
`signoff/pending` lists every row that is not met or not built.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| PRBS7 errors through the 9 dB channel, tt | 0, at least 254 bits | 0 in 266 bits | lane bench in `signoff run` (CI) | schematic |
| PRBS7 errors, ss | 0, at least 254 bits | 82 in 264 bits (unmet, strobe codes set at tt) | lane bench in `signoff run` (CI) | schematic |
| PRBS7 errors, ff | 0, at least 254 bits | 0 in 266 bits | lane bench in `signoff run` (CI) | schematic |
| Eye height at the receiver pad, ss | at least 120 mV | 209 mV | lane bench in `signoff run` (CI) | schematic |
| Eye width at the receiver pad, ss | at least 0.5 UI (0.6 stretch) | 0.57 UI (stretch unmet) | lane bench in `signoff run` (CI) | schematic |
| Eye at the receiver pad, tt | | 222 mV, 0.61 UI | lane bench in `signoff run` (CI) | schematic |
| Eye at the receiver pad, ff | | 233 mV, 0.64 UI | lane bench in `signoff run` (CI) | schematic |
| Eye at the receiver pad, tt, equalised (amplitude 2, phase 1, VREF 41) | | 302 mV, 0.79 UI, 0 errors in 266 bits | `benches/lane.py --corner tt --code amp=2 --code phase=1 --code vref=41` (not in sign-off) | schematic |
| Energy, DQ transmit and receive with termination, strobe over 8 bits, tt | at most 40 pJ/bit | 13.5 pJ/bit | lane bench in `signoff run` (CI) | schematic |
| Driver impedance at ZQ code 26, tt, PU / PD | 43.2 to 52.8 ohm | 48.1 / 48.0 ohm | `benches/driver.py impedance` (not the calib row) | schematic |
| Amplitude de-emphasis at code 4 / 5, ss | at least 6 dB | 6.5 / 9.3 dB | `benches/driver.py levels --corner ss` (not the model row) | schematic |
| Phase-tap falling-edge shift, phcode 3 after four ones, ss | at least 60 ps | 97 ps | `benches/driver.py levels --corner ss` (not the model row) | schematic |
| Reset release over 2 ns in 100 ps steps (R6), tt | no failure | 0 of 20 | `tests/test_reset_sweep.py` | schematic |
| Strobe clock duty over the VREF range (R3), tt | 45 to 55 % | 49.8 to 50.5 % | `tests/test_dqsrx_r3.py` | schematic |
| Channel loss at 1 GHz, trace and connector | 9.0 dB | 9.00 dB (model), 8.96 dB (SPICE netlist) | `tests/test_channel.py` | model |
| Far-end crosstalk from both neighbours | at most 5 % of the swing | 2.0 % | `tests/test_channel.py` | model |

![Eye at the receiver pad, transistor lane at tt](doc/eye_tt.png)

![Channel loss](doc/channel_loss.png)

## Run times

These come from the log of the last whole `.ci/run` on a clean clone (8 cores,
one thread per ngspice run). That run ended in SIGNOFF FAIL, because the ss
lane stopped on a repeated time point in ngspice's output. The reader now drops
a repeated point, and the same ss waveform then gives the ss figures above.

| Step | Wall time |
|---|---|
| pytest, all 132 tests | 418 s |
| of which the R6 reset sweep (20 runs, 4 at a time) | 200 s |
| of which the R3 dqsrx run (5 VREF codes) | 188 s |
| of which the channel tests | 26 s |
| `signoff run`, lane at tt, ss and ff in parallel | 1699 s |
| lane at tt, ss and ff, each alone in its folder | 1635, about 1700 and 1697 s |
| whole `.ci/run` | about 38 minutes |

The lane misses the plan's 12 CPU minutes a corner by a factor of about 2.3,
and CI misses its 30 minutes. Both stand in `signoff/pending`.

## Getting started

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/eisq.toml` runs every bench at every corner and judges each figure against the limits of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`. |
| ngspice 45 | Every circuit simulation, one thread per run |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | Device models, from `libs.tech/combined` |
| Python 3.11 | Benches, channel model, measurements, with the packages pinned in `requirements.txt` (numpy, scipy, scikit-rf, gdstk, matplotlib with pillow, pytest) |

After `make setup`, which installs the pinned Python packages into `.venv`, two
commands run everything:

```
make lane CORNER=tt   # the whole transistor lane at the typical corner
make check            # the tests, then signoff run signoff/eisq.toml whole
```

`.ci/run` installs what it uses and runs `make check` on a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block per file, each a SPICE subcircuit with the reason for its sizes beside the devices |
| `benches/` | Lane bench and block benches (Python writing plain ngspice decks) |
| `model/` | Channel model, measurements, PRBS, the kit header and the sizing tables (`model/sizing/`) |
| `signoff/` | Sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests, with inputs written here in `tests/cases/` |
| `doc/` | Design notes, design review, logic rules and plots |
