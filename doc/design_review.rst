Second review of the plan: cases and what was run
=================================================

Three cases were raised from a reading of the plan and the specification. Each was checked with the
shortest simulation that shows it: the gain bench (``signoff sim signoff/barloop.toml gain --corner
tt``) on a copy of the design with one estimate changed, or a block run of stage 1. All three held.

1. Series resistance in the gain branch
---------------------------------------

The on-path of the gain-control branch is budgeted at an on-resistance of 8-20 ohm, so a few ohms of
via and wire resistance matter, and a capacitance-only extraction would not show them. Run: the
estimated src wire resistance in ``ip/barloop_core.sp`` raised from 0.5 to 10.5 ohm. At tt maximum
gain fell from 28.24 to 27.16 dB and the span from 14.53 to 13.40 dB: about 1.1 dB each, as the case
said; at ss_hot, whose span is 13.12 dB, that would leave about 12 dB.

Status: not built yet. The blocks are not drawn. The rule is written into ``ip/gainctl.sp`` (the drawn
src - channel - mid - Cgc - vss path must be extracted with its resistance, or its counted via and
wire resistance added in series in the netlist that the extracted rows simulate), and the case stands
in ``signoff/pending`` under ``gainctl_layout``.

2. A thin-oxide cascode cannot take stage 1's swing
---------------------------------------------------

Ld holds d1 at vdd, so at ff_cold a thin-oxide cascode already has 1.98 V from drain to bulk before any
signal. Run: a 30 ns block run of stage 1 at ff_cold with -10 dBm available swung d1 from 0.96 to
2.79 V, beyond what any thin-oxide device may see.

Status: fixed in the first cut. M2 is a 5 V device (``sky130_fd_pr__nfet_g5v0d10v5``, L 0.5 um, 200 um)
from the start; in that run its Vds reached 2.32 V, while M1 stayed at or below 1.12 V (Vgs) and 0.51 V
(Vds). vcas is budgeted at ss_cold: the bias block sets it 0.16 V under the 1.62 V supply, with M1 at
least 0.106 V above its saturation voltage at all five corners (block runs). The 5 V cascode's noise is
positive and 5.4 % of the added noise at tt (noise bench). The full largest-input sweep is still to be
built and stands in ``signoff/pending`` as ``stress_sweep``.

3. Wires between blocks would vanish once the blocks are drawn
--------------------------------------------------------------

The wire loads in ``ip/barloop_core.sp`` stand for the nets between blocks and to the pins; a block's
extraction holds only its own inner wiring. Run: the 20 fF src wire estimate removed. At tt the span
rose from 14.53 to 15.01 dB (0.48 dB), so dropping it would flatter the span.

Status: fixed. ``ip/barloop_core.sp`` states that its loads stand for inter-block and pin nets and stay
when a block is drawn; only estimates of wiring inside a drawn block go with it.
