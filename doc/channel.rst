Channel model
=============

The channel is the project's own RLGC model of a 150 mm single-ended board
trace followed by a connector. Its series impedance per metre is
Rdc + Rs sqrt(2) (sqrt(F_SKIN + j f) - sqrt(F_SKIN)) + j w L_ext, and its
shunt admittance is j w C(f) + 2 pi f C(f) tan_delta. Well above
F_SKIN = 15 MHz the skin term is Rs sqrt(f) (1 + j). Below F_SKIN it becomes a
fixed internal inductance in series with Rdc, so it no longer grows without
bound towards DC. F_SKIN is where the skin depth reaches half the thickness of
18 um copper. C(f) falls by 2.9 % a decade, because both loss terms must be
causal for a SPICE ladder to reproduce them.

L_ext is what remains of the total inductance at 1 GHz after the skin term's
internal part. At 1 GHz the total inductance and C therefore give sqrt(L/C) of
48 ohm and a delay of 1 ns, and the lossy Zc there is 48.6 - j6.9 ohm
(``model/channel.py``, model). The connector sits at the receive end. The same
parameters give the analytic S21 in ``model/channel.py`` and the SPICE
netlist, and the netlist is written at build time only.

You write the netlist with ``make channel`` or with
``python -m model.channel build/channel/channel.spice``. Add
``--length-mm 217`` for another trace length. ``make plots`` or
``python -m model.channel --plot doc/channel_loss.png`` draws the loss plot
``doc/channel_loss.png`` from the analytic model. The channel has no process
or temperature dependence, so the same netlist serves every corner.

Parameters
----------

The values over 150 mm are computed from ``model/channel.py`` (model).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Over 150 mm
   * - Rdc
     - 15 ohm/m
     - 2.25 ohm
   * - Rs (skin)
     - 0.02329 ohm/m per sqrt(Hz)
     - 92 ohm resistance and 110 ohm reactance at 1 GHz
   * - F_SKIN (skin onset)
     - 15 MHz
     -
   * - Internal inductance well below F_SKIN
     - 0.68 uH/m
     - 0.10 uH
   * - L_ext (external)
     - 203.7 nH/m
     - 30.5 nH
   * - C at 1 GHz
     - 138.9 pF/m
     - 20.8 pF
   * - tan_delta
     - 0.02
     -
   * - Connector
     - 0.4 pF, 1.0 nH, 0.4 pF
     -
   * - Coupled stretch
     - last 50 mm before the connector
     -
   * - Mutual C, DQ to each neighbour
     - 0.06 C (8.3 pF/m)
     -
   * - Mutual inductance, DQ to each neighbour
     - K = 0.12
     -
   * - Mutual inductance, neighbour to neighbour
     - K = 0.04
     -

Rs was chosen so that trace and connector lose 9.0 dB at 1 GHz between
48 ohm ports. ``length_for_loss(13.0)`` returns 216.7 mm (model) for the 13 dB
channel of the stretch eye estimate, and ``s21(f, length_mm)`` gives the reach
curve.

Subcircuits
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Subcircuit
     - Ports
     - Contents
   * - ``channel_dqs``
     - tx, rx
     - trace and connector
   * - ``channel_dq``
     - tx, rx, txa, rxa, txb, rxb
     - DQ between neighbours a and b, each with its own trace and connector,
       coupled over the last 50 mm

Each trace is a ladder of 120 LC sections of 1.25 mm. The loss of every four
sections is lumped into one place, as Rdc in series with eight R||L skin cells
and five series R-C dielectric branches to ground. The skin cell corners are
spread evenly on a log scale from F_SKIN/2 (7.5 MHz) to 100 GHz, and the
dielectric corners from 3 MHz to 30 GHz. Both sets of cells are fitted to the
analytic terms from 3 MHz to 30 GHz. Only the external inductors are coupled.
LTRA, TXL and CPL elements are not used, because LTRA stalls and TXL and CPL
give no valid AC analysis in ngspice.

Results
-------

These figures come from one run of ``python -m pytest -s tests/test_channel.py``
after the skin onset was added. It compares the analytic model with the SPICE
netlist in ngspice. Each source and load is an ideal 48 ohm resistor. No pad,
driver, termination or DRAM input was in these runs, and results of the
channel inside the lane are not covered here.

.. list-table::
   :header-rows: 1
   :widths: 34 24 20 22

   * - Figure
     - Value
     - Test limit
     - Run
   * - abs(S21) at 1 GHz, analytic
     - -9.001 dB
     - -9.0 dB within 0.2 dB
     - tests/test_channel.py, model
   * - abs(S21) at 1 GHz, DQS and DQ
     - -8.959 dB and -8.996 dB
     - within 0.3 dB of analytic
     - tests/test_channel.py, SPICE netlist
   * - abs(S21) of DQS at 2 GHz, SPICE and analytic
     - -14.449 dB and -14.317 dB
     - within 0.3 dB
     - tests/test_channel.py, SPICE netlist and model
   * - abs(S21) at 1 Hz, DQS and DQ
     - -0.201 dB
     - within 0.02 dB of analytic
     - tests/test_channel.py, SPICE netlist
   * - Pulse peak, 500 ps and 1 V source, FFT of S21
     - 302.5 mV at 1.864 ns
     -
     - tests/test_channel.py, model
   * - Pulse peak, DQS and DQ
     - 301.1 mV and 300.1 mV at 1.863 ns and 1.861 ns
     - within 1.5 % and 20 ps
     - tests/test_channel.py, SPICE netlist
   * - Far-end crosstalk on a quiet DQ, both neighbours in phase
     - 9.9 mV, 2.02 % of the 488.5 mV swing
     - below 5 %
     - tests/test_channel.py, SPICE netlist
   * - CPU time, 130 ns transient of ``channel_dq`` alone, 5 ps step
     - 13.7 s
     -
     - tests/test_channel.py, SPICE netlist

The SPICE pulse peaks sit 0.48 % (DQS) and 0.79 % (DQ) below the analytic
peak. The crosstalk run drives both neighbours with the same PRBS7 pattern at
2 Gb/s with 30 ps edges through 48 ohm. The CPU time grows with the number of
time points, so a lane that takes finer steps will spend more on the channel.

The failures met while the model was built are described in
``doc/design_notes.rst``.
