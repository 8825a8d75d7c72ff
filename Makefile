# Eisq build and checks
SHELL := /bin/bash
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CORNER ?= tt
# A lane run holds about 4.3 GB, the launch deck 2.9 GB and the window deck 2.4 GB. Sign-off starts
# the runs in the order of their rows, and the project's rows start with long runs of little
# memory, so the three lanes run beside the calib, model, logic, flow and reset sweep runs (at most
# 0.7, 1.7, 1.8, 2.2 and 0.8 GB); with six jobs the most in use was 18.5 GB (three lanes, two model
# runs and the logic bench) in the whole run on commit 60f5d44, and a seventh job adds at most
# 2.2 GB there. The window and launch runs start after the lanes end: seven launch runs hold about
# 21 GB of the machine's 24 GB. With six jobs only about six cores were busy while the lanes ran.
SIGNOFF_JOBS ?= 7
# Threads of the flow bench in the whole sign-off: eight, as in the make flow run that the
# documents name, so that sign-off routes the same block (runs with another thread count were
# not compared); it shares the cores with six ngspice runs while it lasts
FLOW_CORES_IN_CHECK ?= 8
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup lock cases channel channel-laminate lane-laminate tables layout extracted netlist layout-plot drvout cap lane model calib bench logic flow cells flow-plot train reset-sweep r3 driver receiver txpath test signoff check results plots stateye prbs15 calib-mc margin2d reach sweeps clean

setup:
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt

# Copy the locked limits; the only target that reads outside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

channel:
	$(PYTHON) -m model.channel build/channel/channel.spice

# The laminate channel's netlist and Touchstone files, written and not committed
channel-laminate:
	$(PYTHON) -m model.channel --channel laminate build/channel/laminate/channel.spice

tables:
	$(PYTHON) -m model.sizing.tables

# drvout drawn from its script; the GDS stays in build
layout:
	$(PYTHON) layout/drvout.py

# Magic's netlist of drvout with the fingers of each leg merged, which the lane simulates
extracted: layout
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff extract signoff/drvout.toml drvout -D legs=
	$(PYTHON) layout/merge_fingers.py

layout-plot: layout
	$(PYTHON) layout/plot.py

# drvout alone: DRC, LVS, extraction and its output capacitance
drvout: extracted
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff run -j $(SIGNOFF_JOBS) signoff/drvout.toml

cap: extracted
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/drvout.toml cap --corner $(CORNER)

# The blocks as the lane simulates them: every schematic but drvout's, and drvout's extraction
NETLIST := $(CURDIR)/build/netlist/cells.spice
netlist: extracted
	@mkdir -p build/netlist
	cat $(filter-out spice/drvout.spice,$(sort $(wildcard spice/*.spice))) build/extracted/drvout_legs.spice > $(NETLIST)

lane: netlist
	SIGNOFF_NETLIST=$(NETLIST) PATH=$(dir $(abspath $(PYTHON))):$$PATH $(PYTHON) benches/lane.py --train \
		--corner $(CORNER) --folder build/lane/$(CORNER) --plot build/lane/eye_$(CORNER).png

# Training and one transistor lane through the laminate channel, about 46 minutes at tt, not in CI
lane-laminate: netlist
	SIGNOFF_NETLIST=$(NETLIST) PATH=$(dir $(abspath $(PYTHON))):$$PATH $(PYTHON) benches/lane.py --train \
		--channel laminate --corner $(CORNER) --folder build/lane_laminate/$(CORNER) --plot build/lane_laminate/eye_$(CORNER).png

model: extracted
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/eisq.toml model --corner $(CORNER)

calib: extracted
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/eisq.toml calib --corner $(CORNER)

# One bench of signoff/eisq.toml at one corner, with the project's Python first on PATH:
# make bench NAME=slicer CORNER=tt, and SIM_OPTIONS="--samples 16" or "--at temp=0" for more.
# The drvout extraction is made first when it is missing, because the benches that hold drvout
# simulate it.
SIM_OPTIONS ?=
bench:
	@test -n "$(NAME)" || { echo "make bench: give the bench, for example NAME=slicer CORNER=tt"; exit 2; }
	@test -f build/extracted/drvout_legs.spice || $(MAKE) extracted
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/eisq.toml $(NAME) --corner $(CORNER) $(SIM_OPTIONS)

logic:
	PATH=$(dir $(abspath $(PYTHON))):$$PATH $(PYTHON) benches/logic.py

# Byte logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	PATH=$(dir $(abspath $(PYTHON))):$$PATH $(PYTHON) benches/flow.py

# Cells of the byte logic by module (Yosys, hierarchy kept, typical corner) into build/cells.txt
cells:
	@mkdir -p build
	CELLS_REPORT=build/cells.txt yosys -q -c flow/cells.tcl
	@grep -A40 'design hierarchy' build/cells.txt | tail -n +2

flow-plot:
	$${PYTHON_EXE:?PYTHON_EXE must name a Python that has the klayout module} flow/plot.py

# The logic bench's model files, from the netlists as the lane simulates them; a test fails when a
# netlist that a file names has changed since
CASE_CORNERS := tt ss ff
cases: netlist
	@pids=""; for corner in $(CASE_CORNERS); do \
		SIGNOFF_NETLIST=$(NETLIST) $(PYTHON) -m model.characterise --corner $$corner \
			--out tests/cases/model_$$corner.json > build/characterise_$$corner.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 1 build/characterise_*.log; exit $$status
	$(PYTHON) -m model.lane_model tests/cases/model_tt.json --length-mm 100 --out tests/cases/model_tt_100mm.json
	$(PYTHON) -m model.lane_model tests/cases/model_tt.json --length-mm 216.7 --out tests/cases/model_tt_217mm.json

train: netlist
	SIGNOFF_NETLIST=$(NETLIST) $(PYTHON) -m model.characterise --corner $(CORNER) --out build/train/$(CORNER)/model.json
	PATH=$(dir $(abspath $(PYTHON))):$$PATH $(PYTHON) benches/train.py \
		--model build/train/$(CORNER)/model.json --out build/train/$(CORNER)/codes.json \
		--rzq $$($(PYTHON) -c "from model import spice; print(spice.rzq_ohm('$(CORNER)'))")

reset-sweep:
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/eisq.toml reset_sweep --corner $(CORNER)

r3:
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/eisq.toml r3 --corner $(CORNER)

# The tests; make check runs the same command beside sign-off
TEST_COMMAND = $(PYTHON) -m pytest -q --durations=15 tests
test:
	$(TEST_COMMAND)

signoff: extracted
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff run -j $(SIGNOFF_JOBS) signoff/eisq.toml

# Both configurations run whole, drvout's beside eisq's on the cores that eisq's jobs leave, and the
# tests beside them (one core for about four minutes); a failing test or either one's SIGNOFF FAIL
# fails the check
check: channel extracted
	@mkdir -p build
	$(TEST_COMMAND) > build/test.log 2>&1 & \
	test_job=$$!; \
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff run -j 3 signoff/drvout.toml > build/signoff_drvout.log 2>&1 & \
	drawn_job=$$!; \
	FLOW_CORES=$(FLOW_CORES_IN_CHECK) PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff run -j $(SIGNOFF_JOBS) signoff/eisq.toml 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	wait $$drawn_job; drawn=$$?; \
	wait $$test_job; tested=$$?; \
	echo "Tests (make test):"; cat build/test.log; \
	cat build/signoff_drvout.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	if [ $$tested -ne 0 ]; then exit $$tested; fi; \
	if [ $$drawn -ne 0 ]; then exit $$drawn; fi; \
	exit $$status

# The results page from the sign-off reports of one run (REPORTS=DIR for another run's build/signoff)
REPORTS ?= build/signoff
results:
	$(PYTHON) benches/results.py --reports $(REPORTS) --out doc/results.rst

# Margin scans and training trace from the lane runs of tt, ss and ff in build/lane
plots: layout-plot
	$(PYTHON) -m model.channel --plot doc/channel_loss.png
	$(PYTHON) benches/plots.py build/lane

# Sweeps on the model parameters and codes that make train left in build/train/CORNER
SWEEP_CORNERS := tt ss ff

stateye prbs15 margin2d:
	@for corner in $(SWEEP_CORNERS); do \
		$(PYTHON) benches/sweeps.py $@ --corner $$corner || exit 1; \
	done
	$(PYTHON) benches/sweep_report.py $@

reach:
	$(PYTHON) benches/sweeps.py reach --corner ss
	$(PYTHON) benches/sweep_report.py reach

# Calib rows over mismatch samples at each corner, and at ss, 1.71 V and 0 C, where the ZQ
# compare settles slowest. A failing row still gets its table, and then fails the target.
CALIB_SAMPLES ?= 30
SWEEP_JOBS ?= 3

calib-mc:
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/eisq.toml calib --corner tt,ss,ff -j $(SWEEP_JOBS) \
		--samples $(CALIB_SAMPLES) --out build/sweeps/calib_mc/signoff; \
	status=$$?; \
	PATH=$(dir $(abspath $(PYTHON))):$$PATH signoff sim signoff/eisq.toml calib --corner ss --at temp=0 --at vdd=1.71 \
		-j $(SWEEP_JOBS) --samples $(CALIB_SAMPLES) --out build/sweeps/calib_mc/signoff_ss_cold; \
	cold=$$?; \
	$(PYTHON) benches/calib_mc.py build/sweeps/calib_mc/signoff build/sweeps/calib_mc/signoff_ss_cold \
		--samples $(CALIB_SAMPLES) && \
	$(PYTHON) benches/sweep_report.py calib-mc && exit $$(( status || cold ))

sweeps: stateye prbs15 margin2d reach calib-mc

clean:
	rm -rf build spec
