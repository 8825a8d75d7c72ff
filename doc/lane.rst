Transistor lane
===============

The lane bench (``benches/lane.py``) simulates the whole write lane on
transistors in one ngspice run: the transmit path and its strobe, both pads,
the DQ and DQS channels, the far-end pads, terminations and DRAM inputs, the
strobe receiver, the VREF ladder and both slicers. Every block comes from
``spice/`` (or from signoff's netlist of the same files when signoff runs the
bench), and nothing ideal stands in or between them. The channel netlist is
written at run time by ``model/channel.py``.

Bench
-----

=====================  =========================================================
Item                   Setting
=====================  =========================================================
Clock phases           ck0 to ck315, 500 MHz, 45 degrees apart, 60 ps edges,
                       each through 50 ohm into a clkbuf
Words                  8 bits at 250 MHz (bit 0 sent first), 60 ps edges,
                       through 200 ohm into wordreg
Data                   PRBS7 (seed 1), 304 bits, the last 256 after the
                       warm-up compared
Neighbours             two other PRBS7 streams through 48 ohm into the coupled
                       lines, each with its own termination and 1 pF
Far end                pad (200 fF), 1 pF DRAM input (MIM), term to VDD
Supplies               DQ transmit, DQ receive, termination, strobe, and a
                       bench supply for the neighbours and code ties
Static codes           each pin tied through 1 kohm to a bench rail
Start                  supplies on at t = 0 with every node discharged
                       (``uic``), VREF and the strobe receiver's mean started
                       near their settled levels by ``.ic``
Solver                 KLU, reltol 2e-3, trtol 15, device bypass
=====================  =========================================================

The lane does not use ngspice's operating point, because under KLU the
operating point of the whole lane can converge to node voltages outside the
supplies. The design note on lane integration gives the details.

The bench reads each slicer's SR latch 0.75 ns after its clock's rising edge,
which is before the next edge of that clock. The even slicer is clocked by the
rising strobe edge and must capture the even bits of every word. The bit
compare (``model.measure.compare_bits``) interleaves the two slicers and
accepts only even latencies, so a strobe one UI off counts as errors. It
refuses a constant stream in either slicer and reports the bits it compared.
The eye is measured on the receiver pad waveform against the bits sent, and
the energy is the charge from the DQ transmit, DQ receive and termination
supplies plus one eighth of the strobe supply, times VDD, per bit sent after
the warm-up.

Codes
-----

Until the byte logic trains the lane on the model, the lane runs hand-set
codes. The ZQ codes are those that give 48 ohm in the driver impedance bench
at each corner. The strobe and VREF codes were set from the eye of the first
run at tt.

===============  =======================  ==========================================
Code             Value                    From
===============  =======================  ==========================================
ZQ (PU, PD)      tt 26, 26; ss 37, 43;    ``benches/driver.py impedance``
                 ff 18, 16
Amplitude        0 (off)                  first cut, equalisation off
Phase            0 (off)                  first cut, equalisation off
VREF             37 (0.764 VDD)           eye centre of the first tt run (1.382 V)
Strobe coarse    2                        even bits on the rising strobe edge
Strobe fine      17                       about 100 ps, to the eye centre at tt
Window phase     270 degrees              ``benches/txpath.py``
===============  =======================  ==========================================

Bring-up
--------

The lane was first closed with both transmitters stood in by PWL sources
through 48 ohm (``--standin``), with the channel, pads, terminations, strobe
receiver, VREF and slicers on transistors. That run showed the channel's slow
tail and the pad diodes' trouble under KLU. The transmit blocks then went in
together, each having passed its own block bench, rather than one at a time.
``--standin`` is a bring-up aid only and is never used by sign-off.

Running it
----------

You run the lane at one corner with ``make lane CORNER=tt`` or
``python benches/lane.py --corner tt --plot eye.png``. It prints
``bit_errors``, ``bits_compared``, ``eye_height_mv``, ``eye_width_ui``,
``energy_pj_per_bit`` and the energy of each supply. ``--code NAME=VALUE``
runs another code for exploration. Each run takes its own folder under
``build/lane/``.

Results
-------

The figures below come from the lane bench as ``signoff run`` ran it in CI on
the schematics, one run at each corner, with the codes above (equalisation
off). Each run sent 304 PRBS7 bits, and the eye is measured over the bits that
reached the far end after the warm-up. The ss run stopped on a repeated time
point in ngspice's output, and its figures come from the same waveform read
again after the reader was mended.

==========================  ===============  ===============  ===============
Figure                      tt               ss               ff
==========================  ===============  ===============  ===============
Bit errors                  0                82               0
Bits compared               266              264              266
Eye height, receiver pad    222 mV           209 mV           233 mV
Eye width, receiver pad     0.61 UI          0.57 UI          0.64 UI
Energy                      13.5 pJ/bit      12.3 pJ/bit      15.4 pJ/bit
Termination                 8.0 pJ/bit       6.9 pJ/bit       9.7 pJ/bit
DQ transmit                 3.3 pJ/bit       3.5 pJ/bit       3.2 pJ/bit
DQ receive                  0.39 pJ/bit      0.34 pJ/bit      0.45 pJ/bit
Strobe, one eighth          1.8 pJ/bit       1.6 pJ/bit       2.0 pJ/bit
Wall time (3 in parallel)   1635 s           about 1700 s     1697 s
==========================  ===============  ===============  ===============

The eye at ss is open, but the slicers miss 82 bits. The strobe codes were set
at tt, and at ss the rising strobe edge samples the odd bits 0.08 UI after
they start, so the sampling instant moves about 0.5 UI against the data from
tt to ss. A run at ss with coarse position 1 (``--code dqs_sel=1``) gave no
error in 264 bits, an eye of 209 mV and 0.57 UI, outside sign-off. Strobe codes
for each corner wait for the logic's training, and the row stands in
``signoff/pending``.

With equalisation on (amplitude code 2, phase code 1, VREF code 41), a run at
tt gave no error in 266 bits and an eye of 302 mV and 0.79 UI, against 222 mV
and 0.61 UI with equalisation off (``doc/eye_tt_equalised.png``). Those codes
were not run at ss or ff, so the sign-off lane keeps equalisation off until
the logic trains the codes at every corner.

A run of 304 bits takes about 21,000 time steps of about 7 ps. The lane is
near 5,000 transistors and the channel near 6,000 linear elements, about
26,000 equations in all, and each Newton iteration costs about 15 ms, mostly
in the transistor models. The plan's budget of 12 CPU minutes for the lane is
missed by a factor of about 2.3.
