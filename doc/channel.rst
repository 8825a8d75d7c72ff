Channel model
=============

The channel is the project's own RLGC model of a 150 mm single-ended board
trace followed by a connector at the receive end. Its series impedance per
metre is Rdc + Rs sqrt(2) (sqrt(F_SKIN + j f) - sqrt(F_SKIN)) + j w L_ext, and
its shunt admittance is j w C(f), where C(f) is a complex capacitance with a
constant loss tangent between 10 MHz and 100 GHz (a wideband Debye term). Well
above F_SKIN = 15 MHz the skin term is Rs sqrt(f) (1 + j). Below F_SKIN it
becomes a fixed internal inductance in series with Rdc, so a step settles
instead of creeping for tens of nanoseconds. At 15 MHz the skin depth in
copper equals the 18 um thickness of the trace, and at 54 MHz it is half of
it. The line is taken as a microstrip, whose current crowds to the face
towards the plane, so the full thickness sets the onset.

The 9 dB at 1 GHz is shared between the two terms: 5.5 dB in the dielectric,
3.3 dB in the skin term and 0.2 dB in Rdc. A skin term carrying nearly all of
the loss carries an equal internal reactance, which raised Zc to
63 - j12 ohm at 100 MHz. The dielectric term moves Zc much less, so the loss
tangent of 0.2 is about ten times that of a plain laminate on purpose. L_ext
is what remains of the total inductance at 1 GHz after the skin term's
internal part, so sqrt(L/C) is 48 ohm and the delay is 1 ns there.

The S-parameters, Zc, the cascade with the connector and the coupled lines all
come from scikit-rf (``skrf.media.DistributedCircuit``, ``Network``
cascades). The pulse responses are a plain inverse FFT of the resulting S21
on a 1 ps grid over 131 ns. The same parameters give the SPICE netlist, which
is written at build time only. The channel has no process or temperature
dependence, so the same netlist serves every corner.

Using the model
---------------

You write the netlist with ``make channel`` or with
``python -m model.channel build/channel/channel.spice``, and you add
``--length-mm 217`` for another trace length. The build also writes two
Touchstone files beside the netlist, with 48 ohm ports from DC to 10 GHz in
20 MHz steps:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - File
     - Ports, in order
     - Contents
   * - ``channel.s2p``
     - tx, rx
     - ``channel_dqs``
   * - ``channel_dq.s6p``
     - tx, txa, txb, rx, rxa, rxb
     - ``channel_dq``, DQ between neighbours a and b

``make plots`` or ``python -m model.channel --plot doc/channel_loss.png``
draws ``doc/channel_loss.png`` from the model.

From Python you use these functions of ``model/channel.py``. Every length is
in mm and defaults to 150 mm, and every transfer is a ratio of waves between
48 ohm ports. A far-end voltage for a source of open-circuit voltage V through
48 ohm is therefore V/2 times the transfer.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Function
     - Returns
   * - ``s21(f, length_mm)``
     - S21 of trace and connector (the DQS channel)
   * - ``fext(f, length_mm)``
     - far-end crosstalk into DQ from both neighbours driven together
   * - ``coupled_network(f, length_mm)``
     - the six-port of ``channel_dq`` as a scikit-rf ``Network``, for one
       neighbour alone or the DQ through path
   * - ``loss_db(length_mm, f)``
     - loss in dB, at 1 GHz unless f is given
   * - ``length_for_loss(target_db)``
     - trace length for a loss at 1 GHz, 216.7 mm for 13 dB
   * - ``pulse_response``, ``dq_pulse_response``, ``fext_pulse_response``
     - far-end voltage for one 500 ps bit of 1 V through 48 ohm, 30 ps edges
   * - ``bit_response(transfer, bits)``
     - the same for any bit pattern and transfer
   * - ``characteristic_impedance(f)``, ``delay(f, length_mm)``
     - Zc and phase delay of the trace alone
   * - ``cursor_errors(...)``
     - a wave's difference from a reference at cursors -1 to +40

For a reach curve, you sweep ``length_mm`` of ``s21`` and ``fext``. The
coupled stretch is always the last 50 mm, so ``fext`` falls with length, as
the neighbours' edges arrive slower. Every function refuses a length that is
not positive and a frequency that is negative or not a number.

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
     - 0.00933 ohm/m per sqrt(Hz)
     - 37 ohm and j44 ohm at 1 GHz
   * - F_SKIN (skin onset)
     - 15 MHz
     -
   * - Internal inductance well below F_SKIN
     - 0.27 uH/m
     - 41 nH
   * - L_ext (external)
     - 273.4 nH/m
     - 41.0 nH
   * - C at 1 GHz
     - 138.9 pF/m
     - 20.8 pF
   * - C at 50 MHz and at DC
     - 192 and 221 pF/m
     -
   * - tan delta, 10 MHz to 100 GHz
     - 0.2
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
     - K = 0.12 on L_ext
     -
   * - Mutual inductance, neighbour to neighbour
     - K = 0.04 on L_ext
     -

Rs was chosen so that trace and connector lose 9.0 dB at 1 GHz between
48 ohm ports. C rises towards low frequency because a constant loss tangent is
causal only with it, and with a loss tangent of 0.2 the rise is large.

Characteristic impedance and delay
----------------------------------

These figures come from the model. The delay is the phase delay of the
150 mm trace without the connector.

.. list-table::
   :header-rows: 1
   :widths: 25 35 20 20

   * - Frequency
     - Zc
     - Reflection against 48 ohm
     - Delay
   * - 50 MHz
     - 49.2 - j3.7 ohm
     - 4.0 %
     - 1.406 ns
   * - 100 MHz
     - 48.2 - j2.4 ohm
     - 2.5 %
     - 1.292 ns
   * - 300 MHz
     - 47.3 - j0.5 ohm
     - 0.9 %
     - 1.135 ns
   * - 1 GHz
     - 47.7 + j1.6 ohm
     - 1.7 %
     - 1.001 ns
   * - 2 GHz
     - 48.7 + j2.8 ohm
     - 3.0 %
     - 0.936 ns

``tests/test_channel.py`` holds the reflection of Zc against 48 ohm to 5 % from
50 MHz to 2 GHz, Zc at 1 GHz within 2 ohm of 48 ohm, the delay at 1 GHz within
10 ps of 1 ns, and the delay between 0.90 and 1.45 ns and falling with
frequency over the band. The delay rises towards low frequency because every
loss term brings its own phase, and a line of 9 dB at 1 GHz cannot be flat in
delay. With the previous parameters (Rs of 0.02329 ohm/m per sqrt(Hz) and a
loss tangent of 0.02) the model gave Zc of 68.7 - j11.9, 63.2 - j11.6 and
55.1 - j9.7 ohm at 50, 100 and 300 MHz, a reflection of 20 % at 50 MHz, and
delays of 1.48, 1.35 and 1.16 ns.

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

Each trace is a ladder of 120 LC sections of 1.25 mm. The skin loss of every
four sections is lumped into one place, as Rdc in series with eight R||L
cells. The dielectric is hung at every second node, as a plain C and eight
series R-C branches to ground, because the branches carry 60 % of C at 1 GHz.
The skin cell corners are spread evenly on a log scale from 7.5 MHz to
100 GHz and the dielectric corners from 5 MHz to 100 GHz, and both are fitted
to the model from 3 MHz to 30 GHz. Only the external inductors are coupled.
The netlist holds 7,058 elements against 4,418 before the loss was split.
LTRA, TXL and CPL elements are not used, because LTRA stalls and TXL and CPL
give no valid AC analysis in ngspice.

Results
-------

These figures come from one run of ``python -m pytest -s tests/test_channel.py``,
which compares the model with the SPICE netlist in ngspice. Each source and
load is an ideal 48 ohm resistor. No pad, driver, termination or DRAM input
was in these runs, and results of the channel inside the lane are not covered
here.

.. list-table::
   :header-rows: 1
   :widths: 34 24 20 22

   * - Figure
     - Value
     - Test limit
     - Source
   * - abs(S21) at 1 GHz
     - -9.000 dB
     - -9.0 dB within 0.05 dB
     - model
   * - abs(S21) at 1 GHz, DQS and DQ
     - -9.003 dB and -9.076 dB
     - within 0.1 dB of the model
     - SPICE netlist
   * - abs(S21) at 2 GHz, DQS and DQ
     - -16.311 dB and -16.437 dB
     - within 0.2 dB of the model
     - SPICE netlist
   * - abs(S21) at 1 Hz, DQS and DQ
     - -0.201 dB
     - within 0.02 dB of the model
     - SPICE netlist
   * - Pulse peak, 500 ps bit of 1 V, DQS and DQ
     - 305.6 mV at 1.831 ns and 304.2 mV at 1.828 ns
     -
     - model
   * - DQS and DQ pulses, SPICE against FFT, cursors -1 to +40
     - at most 0.67 mV for each (cursor -1)
     - 1 mV
     - SPICE netlist and model
   * - Crosstalk pulse from both neighbours
     - -13.0 to +10.6 mV
     -
     - model
   * - Crosstalk pulse, SPICE against FFT, cursors -1 to +40
     - at most 0.12 mV
     - 1 mV
     - SPICE netlist and model
   * - Crosstalk on a quiet DQ, both neighbours PRBS7 in phase
     - 13.1 mV, 2.67 % of the 488.5 mV swing
     - below 5 %
     - model
   * - 13 dB channel
     - 216.7 mm
     -
     - model
   * - CPU time, 25 ns transient of ``channel_dqs`` and two ``channel_dq``, 5 ps step
     - 24.7 s
     -
     - SPICE netlist

The SPICE pulse runs for 25 ns at a 5 ps step, and the cursors are placed
every 500 ps from the peak of the FFT pulse. The worst error sits on the
rising edge at cursor -1, where the pulse climbs about 1 mV/ps, so it is a
timing error of under 1 ps. The crosstalk is compared at the cursors of the
DQ pulse. The PRBS7 crosstalk is computed in the model only, from the same
crosstalk transfer that the SPICE pulse matches.

The failures met while the model was built are described in
``doc/design_notes.rst``.
