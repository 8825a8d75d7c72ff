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

RESULTS_TABLE

## Getting started

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/eisq.toml` runs every bench at every corner and judges each figure against the limits of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`. |
| ngspice 45 | Every circuit simulation, one thread per run |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | Device models, from `libs.tech/combined` |
| Python 3.11 | Benches, channel model, measurements, with the packages pinned in `requirements.txt` (numpy, scipy, scikit-rf, gdstk, matplotlib, pytest) |

Two commands set up and run everything:

```
make setup            # Python packages, pinned, into .venv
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
