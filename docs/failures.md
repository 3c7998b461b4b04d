# Design failures

F1. cas_bias: VSWH came out at the VCAS level (2.06 V), the MSB cascode left saturation
(0.17 V across it) and the span fell. Cause: the 10 kOhm shift resistor was drawn below the
output node instead of above it. Fix: PMOS sources into VSWH, the resistor runs from VSWH
down to the replica stack; VSWH is now 2.47 V and the MSB cascode has 0.5 V across it (scratch
operating point at typical).

F2. ladder_core: the W-2W division is not exact in the kit's PSP model. With every leg drain
held at 1.0 V by ideal sources (scratch deck of the ladder alone, typical), the MSB carries
123.4 uA against 127.3 uA for the rest, and every stage splits about 0.97:1. The error does
not change with the unit's length (4.6, 9.2, 18.4 um at the same W/L) nor with the drain
voltage (0.7..1.6 V), so it is not channel-length modulation or a short-channel effect.
It gives about 3.9 LSB of DNL at midscale and a span 2.4 % low.
Attempt 1 (first cut): the unit's length; no effect (figures above).
Attempt 2 (fixed): each leg a string of units (design review DR10): shunt leg 4 units in
series, series element 2, terminating leg 4, reference 16 carrying 32 uA, one unit of
288 um x 3.45 um (ng 8, 994 um2). Chosen with a scratch deck of the ladder alone (drains held
by ideal sources), over the five crossings, worst 2^k times the split of stage k in LSB:
288 x 3.45 um with drains at 1.0 V: 0.130 (tt 27 C), 0.187 (ss -40 C), 0.133 (ff 105 C),
0.152 (ss 105 C), 0.163 (ff -40 C); longer units were worse at the same area (240 x 4 um:
0.31..0.49; 200 x 5 um: 0.49..0.82), as DR10 says: the mobility term grows with the length.
The existing VCAS replica holds the leg drains at 1.00 V (typ), 1.07 V (slow), 0.93 V
(fast). In the macro's own block bench (`signoff sim signoff/blom_ladder.toml ladder_blk
--corner C`, commit e5dc871) the worst stage is 0.129 LSB (typ, stage 7), 0.157 (slow,
stage 5), 0.170 (fast, stage 7), inside 0.25; the project row ladder_split holds it. The dnl
bench gives 0.137 LSB DNL and 0.116 LSB INL at typical with nominal devices (`signoff sim
signoff/blom_ladder.toml dnl --corner typ --samples 0`, commit ae9d737).

F3. The macro's operating point and the dnl bench. Seen: every operating point of the whole
macro needs ngspice's dynamic gmin stepping (4 to 6 s a code, 12 s on a loaded machine), and
the first cut's `.dc` sweep of the code stopped; with mismatch the first cut's 102 us transient
stopped with 'timestep too small'. Causes found in scratch runs (typical):
- direct Newton iteration fails on a string of hv units diode-connected and fed by a current
  source: one unit converges, two in series with a PMOS source converge, the 16-unit reference
  string does not; the PSP model, compiled through OSDI, has no voltage limiting. The strings
  are the ladder's remedy for F2 (DR10), so they stay. With every node voltage of the
  solution given as a nodeset the operating point converges directly; with those of the
  drivers and the comparator alone, or of the other blocks alone, it does not (first-cut
  netlist, typical).
- a `.dc` sweep of the code (B-sources on the code inputs) solved 59 codes in 640 s: each
  step flips a level shifter's latch, a fold that Newton from the previous code can't follow.
- a transient with a 20 ns largest step stopped with 'timestep too small' at an input edge
  (2.6 us of the dnl run, at typ; with trap as well as gear, with KLU as well as Sparse, with
  smooth tanh edges as well as pulse edges); with 2, 5 or 10 ns it ran through.
- the start-up: vi_conv's start-up (MPU, MSN, MSU) leaves no zero-current equilibrium: with
  no current SU is high and MSU pulls VGD low until MSN senses the op-amp's current. The
  startup bench settles in 15.3..15.8 us at the three corners (`signoff sim
  signoff/blom_ladder.toml startup --corner typ,slow,fast`).
Fix: the dnl bench is one transient from one operating point (gmin stepping, once), each code
held 100 ns in Gray order (one input moves a step), the largest step 10 ns and trtol=1000 so
that the step at an edge follows Newton, not the truncation-error estimate (23 points a code
instead of 104; the sampled values agree within 5 uV with a run at the default trtol and a
5 ns step). A run of operating points would take 256 x 4..12 s = 17..50 min a run against
about 3 min for the transient (2 min 54 s at typ on a loaded machine), so the transient
is taken. Rset and the loads were moved to one 6 kOhm unit (25 and 3 x 2 instead of 150 and
4 resistors): the resistor model is as costly as a transistor. A point that fails fails the
run: the bench has no fallback.
