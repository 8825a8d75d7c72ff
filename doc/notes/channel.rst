Channel model
=============

The channel is the project's own RLGC model of a 150 mm single-ended board
trace followed by a connector. Its series impedance per metre is
Rdc + Rs sqrt(f) (1 + j) + j w L and its shunt admittance is
j w C(f) + 2 pi f C(f) tan_delta. The skin term carries an internal reactance
equal to its resistance, and C(f) falls by 2.9 % a decade, because both loss
terms must be causal for a SPICE ladder to reproduce them. At 1 GHz the total
inductance, internal part included, and C give sqrt(L/C) of 48 ohm and a delay
of 1 ns, and the lossy Zc there is 48.6 - j6.9 ohm. The connector sits at the
receive end. The same parameters give the analytic S21 in ``model/channel.py``
and the SPICE netlist, and the netlist is written at build time only.

You write the netlist with ``make channel`` or with
``python -m model.channel build/channel/channel.spice``. Add
``--length-mm 217`` for another trace length. The loss plot
``doc/channel_loss.png`` is drawn by ``python -m model.channel --plot
doc/channel_loss.png``. The channel has no process or temperature dependence,
so the same netlist serves every corner.

Parameters
----------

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
     - 0.01943 ohm/m per sqrt(Hz)
     - 92 ohm at 1 GHz
   * - L (external)
     - 222 nH/m
     - 33.3 nH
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
48 ohm ports. ``length_for_loss(13.0)`` returns 217 mm for the 13 dB channel
of the stretch eye estimate, and ``s21(f, length_mm)`` gives the reach curve.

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
and five series R-C dielectric branches to ground. Both sets of cells are
fitted to the analytic terms from 3 MHz to 30 GHz. Only the external
inductors are coupled. LTRA, TXL and CPL elements are not used, because LTRA
stalls and TXL and CPL give no valid AC analysis in ngspice.

Results
-------

These figures come from ``python -m pytest -s tests/test_channel.py``, which
compares the analytic model with the SPICE netlist in ngspice. Each source
and load is an ideal 48 ohm resistor. No pad, driver, termination or
DRAM input was in these runs, and the channel has not yet been run in the
lane.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Test limit
   * - Analytic abs(S21) at 1 GHz
     - -9.000 dB
     - -9.0 dB within 0.2 dB
   * - SPICE abs(S21) at 1 GHz, DQS and DQ
     - -9.022 dB and -9.065 dB
     - within 0.3 dB of analytic
   * - SPICE abs(S21) at 1 Hz, DQS and DQ
     - -0.201 dB
     - within 0.02 dB of analytic
   * - Pulse peak, 500 ps and 1 V source, FFT of S21
     - 289.2 mV at 1.880 ns
     -
   * - Pulse peak, SPICE, DQS and DQ
     - 287.5 mV and 286.5 mV at 1.877 ns and 1.875 ns
     - within 1.5 % and 20 ps
   * - Far-end crosstalk on a quiet DQ, both neighbours in phase
     - 13.0 mV, 2.66 % of the 488.5 mV swing
     - below 5 %
   * - CPU time, 130 ns transient of ``channel_dq`` alone, 5 ps step
     - 17 s
     -

The crosstalk run drives both neighbours with the same PRBS7 pattern at
2 Gb/s with 30 ps edges through 48 ohm. The CPU time grows with the number of
time points, so a lane that takes finer steps will spend more on the channel.

Design notes
------------

The first ladder used 60 sections of 2.5 mm, each with its own skin cells and
dielectric branches. Its pulse peaked 1.1 % low against the analytic model
and the crosstalk test took 28 CPU s. The accuracy is set
by the LC section length and the cost by the loss cells, so the ladder now
has 120 sections with the loss lumped every four. It peaks 0.5 % low and the
same test takes 17 CPU s.

The first coupling of 30 mm with K = 0.06 and a mutual C of 0.03 C gave only
0.8 % far-end crosstalk. The edges reach the coupled stretch already slowed
by the line loss, so the coupling was raised to 50 mm, K = 0.12 and 0.06 C,
which gives 2.7 %.

ngspice warned of an incomplete set of K couplings in every coupled section,
because only DQ was coupled to each neighbour. The two neighbours are now
coupled to each other by K = 0.04, with no mutual C because DQ lies between
them.

An AC deck whose only measures used ``vdb()`` failed with "no data saved",
because ngspice did not save the vectors behind those measures. The deck now
saves ``v(srx)`` and ``v(drx)`` explicitly.
