Byte logic
==========

The byte logic calibrates the driver impedance, trains the strobe and the
equaliser of every bit, and checks PRBS words. It is not built yet. Its
sign-off rows (logic bench, closed channel, reset test and the flow) stand in
``signoff/pending`` until the RTL and its bench exist. This page holds the
rules that the RTL must follow, including those that the design review of the
plan added after the first lane was built.

Training order
--------------

The sequencer runs reset, ZQ pull-up, ZQ pull-down, strobe and equaliser
search, fine strobe centring, VREF re-centring and done. Each step has a
time-out that ends in fail with its cause.

Coarse strobe centring must not depend on an eye that only the equaliser can
open. At each of the four coarse strobe positions the sequencer runs the whole
equaliser and VREF search, and keeps the position and codes that give the
widest error-free VREF window. The sequencer sets fail only after every
position has been searched, with the cause "no equaliser code opens the
channel". The closed-channel bench case must check that this cause, and not a
strobe time-out, raised the flag.

Fine strobe scan
----------------

A span is kept only when both of its edges lie inside the scan. The fine scan
therefore starts one coarse position before the first passing position,
treating the four coarse positions as cyclic, so that the early edge of the
eye is inside the scan. The fine range must cover one coarse step plus the eye
width at the fast corner. The range of the present six-bit fine delay is
listed with this rule in ``signoff/pending`` until a block run shows it.

Even and odd bits
-----------------

The slicer clocked on the rising strobe edge captures the even bits of a word
(bit 0 is sent first). The checker and the lane's bit comparison accept only
latencies that put even transmitted bits in the even slicer. Any other
alignment counts as errors, so a strobe locked one UI off fails training
instead of passing with every word framed one bit late. The lane's comparison
(``model/measure.py``) already follows this rule.

Slicer offset
-------------

The even and odd slicers share one VREF, so a single VREF window hides
opposite offsets. The search records a VREF window for each slicer. A writable
register holds the expected eye centre for the chosen codes (from the model),
and OFFSET reports each slicer's distance from it.
