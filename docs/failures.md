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
is taken. A scratch run of 256 operating points at typical, each from scratch, converged
at every code (256 of 256, each through dynamic gmin stepping; 1,816 s on a loaded machine).
The run time was mostly the matrix factorisation: ngspice's Sparse solver spent 32 s of a
55 s slow-corner run factoring (about 5,000 nodes with the models' inner nodes). KLU does it
in 0.9 s, but alone it stopped the operating point at a singular matrix (an inner source node
of an off latch device in sw_drv); with rshunt=1e12 (1 pS from every node to ground) it
converges. With KLU the dnl run takes about 1.5 min at typical and 2.7 min at slow (both at
once on a loaded machine: 2 min 46 s), with the same figures to 0.0001 LSB. Rset and the loads were moved to one 6 kOhm unit (25 and 3 x 2 instead of 150 and
4 resistors): the resistor model is as costly as a transistor. A point that fails fails the
run: the bench has no fallback. With the first-cut sw_drv, 2 of 10 mismatch samples at typical
still stopped with 'timestep too small' 2.3 ns after the MSB's input edge, whatever the step
(5 or 10 ns) or iteration limit; replacing the two rppd resistors of cas_bias's VSWH regulator
by ideal ones let a stopped sample run through, as did other small changes, so the stop is a
numerical accident at a hard edge rather than one device. With the new sw_drv (F6), whose
latches sit on AVDD and whose edges are interlocked, all ten samples and the nominal run
complete (dnl_worst_lsb 0.109..0.295, inl_worst_lsb 0.068..0.219; `signoff sim
signoff/blom_ladder.toml dnl --corner typ`, commit 5b233b0). At the slow corner, though, 7 of 10 samples and
the nominal run still stopped (at 12.8029 us, and with 0.5 ns input edges at other edges):
with trtol 1000 the steps across an edge double from 0.1 ns and the driver's nodes at ss,
-40 C swing within two or three steps (one overshot to -0.31 V), where Newton fails. With the
default trtol (7) at slow all eleven runs complete (dnl_worst_lsb 0.187..0.335,
inl_worst_lsb 0.110..0.259; 10 min a run alone), and with trtol 100 too, with the same figures
within 0.0003 LSB in half the time (about 5 min a run with eight at once). Backward Euler
(maxord 1) also ran through one stopped sample, in 2.5 times the time; more iterations
(itl4 100), gmin 1e-10, a 5 ns step and trtol 300 did not. Fix: the bench keeps trtol 1000 at
typ and fast and takes trtol 100 at slow (read from vdd through .csparam).

F4. ladder_core, drawing: the first drawing of the unit-string ladder put the terminating
leg's column over the reference string, and its node wire at y = 440 ran through every leg's
node: the netlist had no N1..N7, every ladder node was AVSS. Found by reading the netlist
before any simulation. Fix: the terminating column moved right of leg 0.

F5. cas_bias, VSWH: the first cut's VSWH (five 8 uA PMOS into a 10 kOhm stack, 3.75 pF)
drooped 312 mV at the 127 to 128 step and was still 14 mV low 300 ns later (scratch deck,
typical). Cause: a high-impedance node against the switch charge. Fix: a replica reference,
an error amplifier and a PMOS pass device with a 24 uA bleed, and a reservoir (MOS gate and
MIM capacitors). With the first-cut driver: 8.4..8.75 mV droop, back within 1 mV in 51..62 ns
(step, three corners). The step drew 1.26 pC, not DR14's 0.65 pC: 0.89 pC of it was the
drivers' level-shifter latches, which sat on VSWH (F6).

F6. sw_drv, midscale glitch 78..106 pV*s (glitch, three corners) against the 10 pV*s
stretch row. Cause: the output pull-downs were weak (0.5 um / 2 um) and the same on every
leg, so the falling gates took 2.5..4 ns and differed by leg (bit 6 was in OUTP while the MSB
still conducted there; Vp - Vn dipped 28 mV); the D-falling path had one logic stage more than
D-rising; the latches sat on VSWH. Fix: interlocked latches on AVDD (a gate starts to fall
only once the other gate of its pair has started to rise), two AVDD buffers, an output stage
on VSWH sized with the leg (W + 18 um, W passed by the top level), a DVDD input buffer that
brings both D edges within 7 ps; 44 devices instead of 54. The step now draws about 0.66 pC
from VSWH and the reservoir went from 177 pF to 129 pF. A first try drove the latch from the D
pin through a transistor's source; it stalled the D buffer for 5 ns and was dropped. Now
(glitch, step, three corners, commit 5b233b0): 3.94 (typ), 4.99 (slow), 3.11 pV*s (fast);
VSWH droop 6.93, 6.86, 6.93 mV, back within 1 mV in 36, 35, 41 ns. The same change ended the
'timestep too small' stops of the dnl transient: with the first-cut driver 2 of 10 mismatch
samples at typical stopped 2.3 ns after the MSB's input edge (12.8023 us); with this driver
all 10 ran through (F3).

F7. st_comp, DR13: the single 1.5 uA sink steered between TA and TB did not close DR13 alone:
in scratch flip runs on the whole macro (bits 0, 1, 2, 7, three corners) the low trip read
-0.10..-0.25 LSB off at the 300 ns strobe. Cause: TB's swing of 3 LSB (about 0.33 V at
typical) pulls about 76 fC through the rhigh load from the slow diode node TA (TB holds about
0.4 pF; R C about 90 ns). Fix: a TB equaliser, an 8 uA copy of TA tied to TB for 126..184 ns
after THS falls. A first equaliser pulse ended too early (its switch's gate rose as a slow
ramp); a delay with two squaring inverters fixed it. A switch in series with the load,
tried to block the load's current into TA while equalising, made it worse and was dropped.
Low trips at the second strobe are now -0.049..+0.019 LSB from the static trip.

F8. selftest bench (co-simulation): an `op` before the transient left d_cosim dead ("This
VVP simulation has already run and can not be reused"; then "mismatched XSPICE/co-simulator
input counts"). Cause: Icarus runs once in an ngspice process. Fix: one transient only; the
settled references for the residue are taken inside it, by holding each of the 16 compare
configurations after DONE (holds of 2.5, 1.5, 1.5, 1.5, 2, 2, 3, 3 us for bits 7..0: 1 us
left them 4..14 mV from settled). A fit of one exponential to each slot's tail did not work
(time constants at the search bounds). A digital XSPICE clock with a 50 ns step stopped
Icarus at slow with a time reversal; the clock is a sine. A B-source fault current that
fades near 0 V gave no current in fault case 3 (Y0 stayed at 1.038 V where a plain source
moved it to 0.878 V); plain current sources are used.

F9. st_seq RTL bench: RSTN was 0 from time 0, so Icarus saw no falling edge and the outputs
were X until the first clock edge at 50 ns; the bench's checks started too late to see it.
Fix: the reset falls at 5 ns, and the bench counts outputs that are X or Z after reset
(reset_unknowns, row seq_reset). A scratch copy of st_seq without DONE's reset gave
reset_unknowns = 3. Also: st_seq's old header gave a 196-cycle budget; the slots of bits 7..5
were lengthened in the first cut, and the RTL bench and the transistor loop both count 204.

F10. ladder_core layout (F10..F14: DRC of the kit's KLayout deck while drawing, `signoff run
signoff/ladder_core.toml`, commits 860aa94..1d690a9), substrate ties: a ptap ring alone around the 31 um x 36 um units
broke the kit's latch-up rule LU.b (every n+ point within 20 um of a p-tie) in 36 places.
Fix: 0.4 um p+ tie strips in 1 um gaps between the unit columns (unit pitch 31.94 um).

F11. ladder_core layout, drawing grid: leg slice positions from dividing the spare width fell
off the kit's 5 nm grid (about 9,000 DRC errors). Fix: every coordinate and instance is
snapped to 5 nm.

F12. ladder_core layout, Metal1 notches: two via pads 0.05 um apart on one strip broke M1.b
(1,188 markers). Fix: one pad a strip, covering both vias.

F13. ladder_core layout, line ends: one Metal3 line ended too close to another in line, and
a track's last via at the ring had no Metal4 end cap. Fix: 0.9 um between Metal3 line ends in
line, and the AVSS track runs past its via.

F14. ladder_core layout, ring corners: when the ring changed size, the ptap PCell's contact
inset moved and the corner patches left Metal1 notches. Fix: the corner's Metal1 overlaps
both bars.

F15. ladder_core sign-off, the split row's bench: listing cas_bias in signoff/ladder_core.toml
with no layout made the split row fail ("cas_bias has no layout yet; met on the schematic"),
so the ladder_blk bench could not serve the block alone. Fix: a block bench, ladder_core_blk,
with a copy of cas_bias's VCAS branch (its two diode devices, an ideal 8 uA) in the deck.

F16. ladder_core area against the architecture's 0.08 mm2 budget: the first drawn array (one
dummy unit column a side, commit 860aa94) took 91,087 um2; single dummy fingers at the row ends, a narrower
gap to the guard ring and a lower slice row brought it to 86,972 um2 (365.0 um x 238.2 um, commit 1d690a9),
still 8.7 % over. Cause: the 66 units of 288 um x 3.45 um with their gate bars and the 1 um
tie gaps (F10) take 78,630 um2 before any dummy, ring, slice or track. Left open (signoff
goal, listed in signoff/pending): only a smaller unit meets it, bounded by DR5 and DR11 and
moving the split of DR10.

F17. whole-macro benches on the drawn ladder: Magic extracts each gate finger as a device, so
the 66 units of ng = 8 came out as 528 devices and the dnl bench at typical took 249 s against
140 s on the schematic (one run each, side by side, `signoff sim ... dnl --corner typ
--samples 0`, commit 07cc65e); at the locked 31 dnl runs this broke the CI budget. Fix: layout/join_fingers.py
joins each transistor's fingers into one device of the same total width with ng set, as the
schematic draws it, and keeps every extracted capacitor (148 s). ladder_blk's split on the
joined netlist equals the schematic's (0.129, 0.157, 0.170 LSB at typ, slow, fast), and
ladder_core_blk on Magic's own netlist reads 0.136, 0.155, 0.179 LSB.

F18. self-test, DR4's second slot: the 3-cycle second slot left up to 0.37 (typ), 0.23 (slow)
and 0.48 LSB (fast) of residue at bit 4's second strobe on an unfaulted part (CI run of commit
57069a8). Cause: the TB equaliser and TB's swing draw a charge from the slow diode node TA in
proportion to the bit's distance from its low trip; TA's deviation of up to about 2 mV comes
back about 100 times larger on TA - TB through the mirror and dies at the diode's own rate (at
the trip itself the charge is zero, so no decision was wrong). Fix: a second slot a bit of 4,
5, 5, 6, 7, 8, 9, 10 cycles for bits 7..0, from scratch runs of the whole macro held in each
bit's set-up with THS stepped, at the three corners; worst residue 0.032 LSB (fast; selftest
at commit 073a607's circuits), 0.030 LSB in the CI run of commit 5de6332.

F19. self-test, DR3's dip: with bit 7 set up on one edge, TB's 128 uA discharged TB's few
hundred fF before the diode on TA (tens of pF) reached 128 uA: TB at 8..29 mV for 100..200 ns,
the test switch and cascode out of saturation. Fix: a 3-cycle lead-in, TA's side (bits 6..0,
TT, THS) on before bit 7 reaches TB; TB now stays at 1.60 V or more at slow (CI run of commit
5de6332). The sequence
takes 237 cycles (DR7: at most 240).

F20. st_comp, a shorter equaliser pulse (tried, not adopted): halving the pulse (delay
capacitor 14/10 to 6/10, about 55 ns at slow) cut bit 4's settling to 0.05 LSB from 467 to
378 ns (fast) and 523 to 481 ns (slow), but a 3-cycle slot still left 0.17..0.19 LSB at bit 4,
and it would leave TB less time to reach TA at the trip. Dropped for the per-bit slots (F18).

F21. st_threshold on the drawn ladder: the bench read the ladder's TA and TB currents from the
PSP devices' ids (@n.xdut.xlad.xma7...), which the extracted netlist renames, so it gave no
figure there. Fix: 0 V monitors vmta and vmtb at the top level. The first form of the read,
`save i(xdut.vmta)`, was dropped by ngspice without an error (the flattened name is
v.xdut.vmta) and the next `let` failed; it reads i(v.xdut.vmta) and i(v.xdut.vmtb).

F22. st_threshold with mismatch (DR8): in ten fixed-seed samples at typical (`signoff sim ...
st_threshold --corner typ --samples 10`, schematic, commit 07cc65e's circuits), sample 10 read
"no figure, the strobe disagrees" at bit 5 (d0 1.5 uA, computed trip 1.4698 uA, 0.03 LSB
apart): the trips assumed that the comparator decides at V_d = 0, but its preamp and latch
offset reaches -4.4..+2.1 mV with mismatch. Fix: the bench measures the offset Vos on a
staircase of bit 0's high compare in the same transient (same mismatch draw) and counts it in
every trip and strobe check; all ten samples then give figures within 1.42..1.65 LSB (a
scratch run of the ten samples on the drawn ladder, before commit 47e2713; 1.42..1.63 LSB in the CI run of
commit 2cb2874).

F23. st_threshold's first staircase, its levels fixed in uA, flipped at level 2 of 18 at slow
(1.39 uA) and 15 of 18 at fast (1.63 uA): the trip is the 3/8 ITH sink, which follows the LSB
(0.903 uA at slow, 1.092 uA at fast). Fix: levels in units of the run's own ITH, read from an
operating point at the start of the run.

F24. dnl bench at the crossings: 'timestep too small' at an input edge at ss 3.3 V 27 C res
bcs (12.8 us) and at ff 3.6 V -40 C (21.8 us). Cause: trtol 1000, which the deck uses at
AVDD >= 3.15 V (F3), also at those cases. Fix: a configuration's variable dnl_trtol sets
trtol; the crossings set 100, and both cases run through (docs/corners.md).

F25. st_threshold at ff 3.6 V -40 C (a crossing, docs/corners.md): 'timestep too small' 0.3 ns
into an STB falling edge, the comparator's latch releasing (at 18.6 us in the bench of commit
1d690a9, at 1.4 us in the bench with its offset staircase, commit 2cb2874). Tried, each stopping at the same
instant: trtol 7 with a 100 ns largest step; no KLU; abstol 1e-13 with gmin 1e-15; gear of
order 2; trtol 1. Cause not found; open (signoff/pending). The whole self-test loop runs through at
that case (unfaulted part: no flag, worst residue 0.010 LSB).

F26. startup bench on the drawn ladder: the first CI run on the extraction (commit 2cb2874)
stopped at slow with 'timestep too small' at 1.354 us, as AVDD's ramp passed 0.81 V (ngspice
names node vref); Magic's per-finger netlist stopped there too (1.351 us), the schematic ran
through (15.84 us), and a copy without KLU (abstol 1e-13, gmin 1e-15) stopped at 1.351 us. Fix:
trtol 1 (default 7), or a 5 ns largest step, each ran through (15.79 and 15.78 us); trtol 1 is
used, about a minute a run (typ 15.51, fast 15.29 us).

F27. run budget of CI on the drawn ladder: the CI run of commit 2cb2874 took 38 minutes on 8
cores and its runs about 265 CPU-minutes (dnl 122, of which the ten slow samples at trtol 100
took 70; st_threshold 66 with its offset staircase and ten typical samples; selftest 68), above
the 200 CPU-minutes that a 2-core machine can finish within CI's 120 minutes. Fixes: the dnl
bench at slow uses trtol 300 (ten samples in 3.4..4.3 min each against 6.4..7.5, worst DNL and
INL within 0.0002 LSB of the trtol 100 run: `signoff sim ... dnl --corner slow --samples 10`
with the changed deck, scratch configuration), and the trip rows with mismatch run five
samples instead of ten (about 25 CPU-minutes).

F28. model bench, the model's 256 codes: a DC sweep of one code voltage, decoded into the eight
bits by B-sources (floor of the swept value), gave steps that were not the model's: code 1 moved
Vp - Vn by 0 and code 2^k by 4 (2^k - 1) mV with the default weights (a scratch deck of the
first cut, 2026-12-23). Operating points at the same codes gave the model's own values (code 1:
OUTN 2 mV lower). Cause not found (a zero-derivative source in a DC sweep). Fix: the model runs
the dnl bench's Gray-order transient with pulse sources (benches/model.py), which gives 4 mV a
LSB and the transistors' sampling.

F29. yield bench, the copies' currents: two of 360 printed currents came out as
'1.98Note: Starting dynamic gmin stepping' (ngspice's stderr note inside a stdout line), and the
bench stopped: 'the copies' log gave 358 of 360 leg currents'. Fix: benches/model.py runs
ngspice line-buffered (stdbuf -oL -eL), as signoff does.

F30. yield bench, first cut of the copies' deck: the held-output sources were named after their
own names (OP0, ON0, ...) and not the ladder's pins (OUTP0, OUTN0, ...), so the outputs floated
and every leg read 2.8 pA (rshunt's leakage). Fix: the pins' names; the bench now also fails if
any copy's leg is more than 20 % off its design current.

F31. planted circuit fault 2 (a leg string one unit short, tests/faults/short_unit_bit5.patch):
drawn first in the layout alone, its build (`make pex`) stopped, since signoff's extraction runs
lvs: the fault belongs to both views (a composition error that lvs cannot see). In the schematic,
the first wire across the unit ran through the bulk pin's AVSS label and tied the string to AVSS
(lvs: 115 nets against 114). Fix: the wire goes round the symbol. With the patch, lvs passes and
the model bench at typ reads the model's largest |DNL| 9.57 LSB (row model_dnl_worst, at most
0.9) while the gap to the transistors stays 0.001 LSB (a scratch copy of the project,
`signoff sim signoff/blom_ladder.toml model --corner typ`).

F32. sequencer flow (flow/st_seq.sh), run time: the first run took 275 s, 170 s of it in detailed
routing: CLK's pin on the left edge on Metal3 sat beside the power ring's via stack, and the
router spent about 20 passes on two spacing errors between CLK and VDD. Fix: pins on the top and
bottom edges only (PLACE_PINS_ARGS); routing 42 s, the run 133 s.

F33. sequencer flow, constraints: check_setup reported start_sync[0]/D unconstrained, the 10 ns
bound on START notwithstanding, since START had no input delay. Fix: a 0 input delay on START
(a start point for the bound); its hold check stays false (asynchronous input).

F34. sequencer flow, the corners' RC: adjust_rc before extraction left the SPEF unchanged. Fix:
after extraction; in this OpenROAD it scales capacitance only (+11 % at slow, -11 % at fast),
resistance stays nominal (read in the SPEF).

F35. yield bench, the unit network's fit: every unit of the W-2W network given one sigma
(sigu 0.232 %), fitted to the legs' sigmas of 40 copies of the drawn ladder at typical, put the
MSB leg at 0.130 % against the copies' 0.090 % and bit 0 at 0.211 % against 0.279 %, and the
major carry's DNL sigma at 0.19 LSB against the copies' 0.118 LSB (and 0.109 LSB over the dnl
row's ten typical samples of the whole netlist, row dnl_mid_sigma). Cause: the string's top
unit, saturated, carries most of its sensitivity (design review DR11), which a network of equal
units does not; one sigma a string fits no better. Fix: the seeds draw the legs' deviations
from the copies' own covariance; sigu and the fit stay printed beside the measured sigmas.

F36. CI run budget with the model: the model bench (three corners and three mismatch samples),
the yield bench, the sequencer flow and the model self-test add about 30 CPU-minutes to the
210 of commit 5de6332. Fix: the selftest bench runs its settled references (after DONE, 34 of
its 60 us) on the unfaulted part only, where the residue figure (design review DR4) is read;
a fault case now stops at 26.2 us, just after the 256-cycle mark (typ, fault case 2: 2.5 min
against 5.7), the same flags and cycle count.

F37. ladder_core area, third layout (drawn in a copy of commit 12bf936; adopted):
every spacing drawn tight with the same unit, map and matching: row gaps 1.3 to 0.65 um (the
unit's gate bar tight, the row above ending its fingers on it, every gate being IREF), tie gaps
1.0 to 0.75 um (a 0.3 um p+ strip), the tie columns beside the dummies removed (the ring ties
the dummies and the end columns' outer halves; counted from the layout's coordinates, no point
of an end unit lies more than about 18.1 um from a tie, and the deck's LU.b passes), the ring's gaps 1.2
to 0.65 um in x and 0.9 um in y, the slice row 10.5 to 9.75 um. The first DRC pass failed pSD.b
in 10 places until the tie strips ran into the ring. Result (`signoff run` of a copy of
signoff/ladder_core.toml): drc and lvs clean, wiring 10,636 fF, the split row 0.136 / 0.155 /
0.179 LSB as before, 360.0 um x 231.9 um, 83,505 um2 in signoff's box: 4.4 % over the 0.08 mm2
budget. Cause of the rest: the 66 units' active area is 73,513 um2 (91.9 % of the budget), and
the ties between 31 um wide columns, the dummies, the ring and the slice row take about
10,000 um2 even tight; sums (not drawn): ng 16 or 4 give larger boxes, and slice fingers of
4 um, a 0.5 um ring, merged dummies and ties along the row gaps together reach about
81,000 um2. Left open: a smaller unit (DR5, DR11) or the slices outside ladder_core.

F38. st_comp's offset against DR8's budget, first of three attempts (in a copy of commit
309748a's tree; not adopted). A scratch bench (30 fixed-seed mismatch samples
at typical, each group of devices' mismatch switched on alone) put the first cut's
input-referred sigma at 2.31 mV: the input pair 0.60 mV, the preamp's loads 1.07 mV, the
latch's input pair 1.15 mV, its cross pair and reset 1.0 mV; the preamp's gain read about 12
(the schematic's note said about 4; the note now says 12). Attempt 1: the preamp's loads made
long diodes (4/6, no cross-coupled pair, gain about 6) and a second stage added (pair 16/2,
diode loads 2/8, gain about 7; about 43 in all): sigma 1.38 mV over 9 of 10 st_threshold
samples, 3 sigma 4.15 mV, 0.061 LSB of offset term at fast's R/2 against 0.05; the tenth
sample stopped with 'timestep too small' at node vref. Cause of the rest: the input pair's own
Vt mismatch (0.6 mV) and the staircase's quantisation in st_threshold (about 0.63 mV sigma)
take most of the budget's 1.2 mV sigma.

F39. DR8, second attempt (not adopted): a larger input pair and the latch's devices four times
larger. The offset fell, but the pair's added gate capacitance on TB slowed the second slot:
the self-test's settling failed by 0.044 LSB at typical and 0.087 LSB at slow (DR13 and DR4
bound TB's load). Cause: the pair's area that the offset needs is load on TB.

F40. DR8, third attempt (not adopted): attempt 1's two-stage preamp with attempt 2's latch
(four times the area; the input pair as in the first cut): sigma 1.43 mV, 3 sigma 0.063 LSB at
fast against 0.05; one sample again stopped with 'timestep too small' at node vref, and one
sample stayed an outlier at -3.2 mV. After three attempts the row stays pending with its best
figure (0.061 LSB, attempt 1); closing it needs offset cancellation (an auto-zeroed preamp in
the equaliser's slot) or a larger R at fast with a slower second slot.

F41. planted fault swapped_switch_gates_bit6: in the CI run of commit ace3bc2 its patch no
longer applied ('1 out of 1 hunk FAILED'), so signoff's faults check failed: commit 12bf936 had
put the output monitors vmop and vmon before the ladder's instance line and renamed its
outputs, and the patch's context was the old line. Fix: the patch made again against the top
level as it stands (the same slip, bit 6's GP and GN in each other's places); every patch of
tests/faults applied with `patch --dry-run` to a copy of the tree before the next CI run.

F42. dnl bench on the third drawn ladder: in the CI run of commit ace3bc2, 3 of its 30 mismatch
runs (typ sample 6, slow samples 2 and 5) stopped with 'timestep too small' at an input edge
(12.80, 24.50 and 16.10 us; ngspice names node vref, the first node of its list that the
failed iteration moved), so the dnl, inl and dnl_mid_sigma rows gave no figure. The new
layout's extraction orders its devices anew, so every sample draws anew; the same draws had
not run before. Tried on copies of those three runs: itl4 100, trtol 300 at typ, and 1 pF on
VREF each stopped at the same instant; a 5 ns largest step ran slow sample 5 through but not
typ sample 6; trtol 100 ran all three through but takes three times as long at typ (319
against 109 s); a second run at trtol 100 from inside the deck after a stop ran through, but
signoff rightly counts a run whose log holds the stop as failed, so it was not kept; rshunt
1e10 ran through at the first trtol's speed but moved the figures by 0.0035 LSB. Fix: rshunt
1e11 (10 pS from every node, 36 pA at most at 3.6 V) in the dnl bench: all three run through
in the first trtol's time (113 to 163 s), their worst DNL 0.0003..0.0004 LSB above runs at
rshunt 1e12 and trtol 100, and the typical nominal run reads 0.1370 LSB against 0.1367
(`signoff sim signoff/blom_ladder.toml dnl --corner typ`: all ten samples ran). The model
bench's transistor run keeps 1e12: at 1e11 its supply gain read 0.024 against 0.008 %/V, the
shunts' own (about 5,000 nodes at 10 pS), its output resistance 1610 against 1642 MOhm,
while its weights moved by under 0.05 % and its DNL gap (0.0005 LSB) not at all. Cause left
open: which device makes Newton fail at any step size at those edges (a node of poor
conductance, as the larger rshunt helps).

F43. Measurement scripts that could not fail (design review R1, R2). The new tests
(tests/test_*.py) were run once against the scripts as they stood at commit c00b9eb (the four
scripts stashed back): 36 of 51 failed. startup.py, fed 1 pA on IREF, IBIAS and ITH for 50 us,
exited 0 with settle_us = 0.000 and each final current 0.0000 uA (R1); it also passed halved,
doubled, swapped and reversed currents. step.py, fed a flat Vp - Vn, exited 0 with
settle_ns = 0.00 (R2); it also passed steps of 0.2, 0.35, 7.8, 8 and -4 mV and an output that
moved before the edge. All four (linearity, step, glitch, startup) crashed with a Python
traceback on a missing or garbled file. Cause: each timed settling against the waveform's own
final value and never checked that value. Fix: startup.py checks each final current within
15 % of its design value (32, 8, 4 uA; Rset's corners move it by about 10 %) and the mirror
ratios IBIAS/IREF and ITH/IREF within 2 % of 1/4 and 1/8; step.py checks the 127 -> 128 step
is 0.1..1.9 LSB of 4 mV and the output still before the edge; every script checks its input
and exits with an 'error:' message. The real runs print the same figures as before (startup
15.485 us, step 3.01 ns at typ, commit 7568107).

F44. The macro's DVDD current in power-down: 0.28 uA at fast against 0.1 uA (`signoff sim
signoff/blom_ladder.toml supply --corner fast`, the first power-down cut). A scratch deck of
each block alone at ff, 1.32 V, 105 C read en_ctl 10 nA, each sw_drv 15..19 nA and st_comp
96 nA: the lv devices' off current (an lv inverter of 1 um devices about 4..9 nA) and the on
devices' gate tunnelling, which grows with gate area. Attempt 1: sw_drv's input buffer in hv
devices: the leakage falls about a hundredfold, but D up and D down no longer reach the
latches together (GN against GP rising: -69..+283 ps over the corners for the best sizes,
against about 5 ps for lv), which would spoil the midscale glitch; not adopted. Attempt 2: a
footer on the buffer's DVSS return: with it off, D2 and DB floated high, both latches' set
devices conducted and the AVDD inverters after them drew 0.74 mA at typ; not adopted. Fix:
st_comp's and en_ctl's DVDD logic in hv devices (their timing has tens of ns to spare); sw_drv's
lv buffer behind an hv NMOS header whose gate ENA sits at AVDD (it passes the whole DVDD), with
its two outputs clamped to DVSS in power-down: GN against GP within 0.3..6 ps at typ, slow and
fast, and the DVDD current 0.1..3.1 nA (F45's circuit, supply bench at three corners).

F45. AVDD current in power-down: 2.05 mA at typ and 1.58 mA at slow with sw_drv's set devices
clamped off (fast read 24 nA). Cause: with both latches' set devices off and no reset, the
operating point settled every driver's latch nodes NX and PX at 1.54 V (NA and PA at 0.67 V),
and their AVDD inverters conducted; the interlock couples the two latches, so the
symmetric state is an equilibrium. Fix: MRN and MRP, hv NMOS gated by ENAB, reset both latches
in power-down (GN and GP off): 4.1 nA at typ, 3.7 nA at slow, 24 nA at fast. In operation both
latches carry one, so their timing stays matched.

F46. The supply bench's power-down operating point without rshunt stopped: 'singular matrix'
at the ladder's inner nodes (xdut.xlad.net25), which every device leaves floating with EN low,
then gmin and source stepping failed. Fix: rshunt 1e12 (1 pS from every node to ground) as in
the transient, which adds at most 3.6 pA a node.

F47. Post scripts that passed a broken run (design review R3; tests/test_selftest.py,
test_selftest_model.py, test_st_threshold.py, test_model.py, test_yield.py, each run against
the scripts as they stood at commit c00b9eb). selftest.py judged only the faulted bit's own
flag: fault case 2 flagging bit 3 alone (00001000), or case 1 flagging 10000001, printed
fault_flagged = 1; it now fails unless the whole set is design review DR1's (10000000,
11111000, 11111111). A number missing from TB printed tb_min_v = nan and took the floor margin
from TA alone; selftest_model.py with a number missing from its case column printed
failures = 0. st_threshold.py printed high_lsb = 1.5408 over seven bits when bit 3's I_B held
a non-number, and with I_A and I_B in each other's columns printed 1.6837 and 1.7041 LSB
against the true 1.5408 and 1.5204 and passed; it now reads its columns by name and checks that
STB rises at every strobe of the schedule. model.py accepted a negative load, a dead leg and
swapped output columns, and printed dnl_gap_lsb = nan for a transfer with a non-number;
yield.py crashed on copies without spread and counted a seed whose transfer held a non-number
as out of limits. Each now fails with an 'error:' message; every real run printed the same
figures as before (st_threshold, selftest_model, model and yield at typ, commit 6f78d50).

F48. 'timestep too small' at input edges after the power-down change: in the CI run of commit
8649bc3 the dnl bench's slow sample 9 stopped at 21.8 us (ngspice named node vref) and the
model bench's transistor run at fast at 2.6 us (node vdvss#branch; with DVSS joined to ground
by 1 mOhm instead of the 0 V source, the same instant at vavdd#branch). Cause: sw_drv's gated
rail DVDDG, between the header's source and the two lv PMOS sources, had almost no capacitance.
Fix: CDG, a MIM of 8 um x 8 um (about 90 fF) from DVDDG to DVSS in each driver, the rail's
decoupling: copies of both failed runs then ran through (to 22.5 us and 4 us; with trtol 100
in place of the cap the model run also ran through, at 1.4 times the time), and GN against GP
stays within 1..6 ps at typ, slow and fast. A 40 ns largest step in the dnl bench, tried for
the run budget, stopped at 9.3 us at typ with nominal devices (as F3 found for 20 ns); not kept.

F49. The wake bench at slow: its power-down operating point at code 255 failed (gmin and
source stepping, then the transient operating point: 'timestep too small') in the CI run of
commit 408727f, every other row of that run being met; the supply bench's power-down point, at
code 0, converged. Cause: with EN low, sw_drv's gated rail DVDDG, cut off by the header, is held
only by leakage and its decoupling (F48). Attempt 1: MDG, an hv NMOS gated by ENAB, pulling
DVDDG to DVSS in power-down: the wake bench then ran at every corner, but the added devices drew
other mismatch values, and in the CI run of commit e18ca73 dnl fast sample 3 and model typ
sample 3 stopped with 'timestep too small' at 12.80 us (the major carry, node vref; F42's
kind); reverted. Fix: the wake bench takes its operating point at code 0 and sets code 255 at
0.5 us, still in power-down, before EN rises at 2 us (wake 9.566, 10.64, 10.261 us at typ, slow,
fast; `signoff sim signoff/blom_ladder.toml wake --corner C` on the circuits of commit 408727f).
The rail's level in power-down draws no current either way (the header is off).

F50. CI's run budget (42 min and 261..270 CPU-minutes on 8 cores against about 30 and 200).
Where the time goes: ngspice's device loads take 85 % of a whole-macro run, nearly all of it in
the PSP model (perf, dnl bench at typ), and a dnl run spends 80 % of its Newton iterations at
the 255 code edges (about 16 time points and 90 iterations each). Attempts, each run with
`signoff sim signoff/blom_ladder.toml BENCH --corner C` on scratch copies or the working tree:
1. The dnl bench as a DC sweep of the code (one operating point a code from the one before):
   each point fell back to gmin stepping, 125,730 iterations for four codes; dropped.
2. Code inputs ramped over 5 ns instead of 1 ns (the first step after the ramp's start is a
   tenth of it): 20 % fewer iterations and values within 0.0003 LSB over codes 0..31, but all
   11 dnl runs at typ, at least 9 of the 11 at slow and one at fast then stopped with 'timestep
   too small' (node vref, as in F48; the remaining runs were stopped); ramps of 10 ns and more,
   and smooth breakpoint-free ramps, stopped at the first edges; dropped.
3. Holding each code 40 or 25 ns instead of 100: 11 and 16 % fewer iterations, but bit 7's
   edge settles with a time constant of about 6 ns from a 0.15 LSB error at 40 ns; dropped.
4. Kept: reltol 1e-3 in the dnl bench and the model bench's count at typ and fast (17 % fewer
   iterations, figures within 0.001 LSB of those at 1e-4 but fast sample 8's DNL, 0.0022 LSB
   higher; at slow, 2 of 10 samples stopped with 'timestep too small', so slow keeps 1e-4);
   trtol 7 for the self-test's XSPICE runs in place of ngspice's 1 (a third fewer time points,
   the same flags and cycles at every corner, residues within 0.0011 LSB); the script tests and
   ladder_core's sign-off beside the macro's in `make test`.
5. st_threshold at trtol 50 (24 % fewer iterations, figures within 0.009 LSB at typ) stopped
   with 'timestep too small' in typical sample 2 and at slow; trtol 100 moved figures by up to
   0.025 LSB; both dropped, trtol stays 20. The dnl bench at slow with reltol 1e-3 and trtol 30
   (the same truncation tolerance as 1e-4 and 300) took the same time, 189..200 s a run on 8
   busy cores; dropped.
With 4 kept, the CI run of commit d527900 took 31.0 minutes and 198 CPU-minutes (from 42.6 and
270): CPU within the budget, the wall clock a minute over. Then `make dnl` in CI moved beside
`make test`, on a pristine copy of the checkout made before anything is built (2.3 minutes
of serial wall clock), and the ladder's layout and extraction became file targets, rebuilt
only when what they are made from changes: the CI run of commit 756b739 took 30.3 minutes and
204 CPU-minutes (its runs about 3 % slower than the run before, the copy's build added). Then
kept as well: trtol 600 in place of 300 for the dnl and model counts at slow (14 % less time, the
ten samples' figures equal to 0.0001 LSB), a 20 ns largest step in the selftest bench in place
of 10 ns (25..32 % fewer time points; the same flags and cycles at every corner, residues within
0.0009 LSB), and the project's rows with the longest new runs first in signoff/blom_ladder.toml
(signoff starts runs in the rows' order). The CI run of commit f6650db then took 31.3 minutes and
218 CPU-minutes, every row met: the same decks ran 10..20 % slower there than in the run of
d527900 (the dnl runs at typ 169 s a run on average against 142; a self-test fault case 142 s
against 133 with a quarter fewer time points), so this machine's speed moves the whole run by
as much as the last changes saved. The budget stays open (signoff/pending ci_run_budget). The
benches' run times summed over the run folders (each run one thread): 261 minutes in the CI run
of e18ca73, 194 in d527900's, 201 in 756b739's, 216 in f6650db's. A fifth CI run, of commit
8281542 (the same circuits, benches and configuration as f6650db, docs and comments changed),
printed the same figures in 27.7 minutes and 192 CPU-minutes: within the budget, but one of the
two runs of these decks was not, so the budget stays open until runs meet it with a margin.


Later, with every leaf drawn and each leaf's configuration in `make test`: the CI run of commit
eb07a0c took 46.3 minutes and 320 CPU-minutes of user time. st_comp's drc there logged 925 s, but
KLayout's own log shows 6 s of work: signoff runs a configuration's checks on its cores (-j 1 for
the leaves), so the drc waited for st_comp_blk's first run (15 min). That bench's second-slot
searches, headroom, current and 40 us settling runs, which no row of st_comp's configuration
judges, took three quarters of its time; kept: st_comp's configuration sets st_comp_trips_only,
and the bench then runs the four static trip searches alone (2.7 min at typ, `signoff sim
signoff/st_comp.toml st_comp_blk --corner typ`). The CI run of commit 3ed9b66 then took 43.6
minutes and 302 CPU-minutes; the dnl bench's 31 runs, each about 30 % longer since F59's
breakpoints, take half of it. Tried on the dnl bench at typ (scratch copies): abstol 1e-10 (3 %
fewer iterations), vntol 5 uV (values moved 0.006 LSB), method trap (values moved 0.49 LSB), and
the breakpoint sources' late corners (99.0 and 99.5 ns) moved onto the edge (9 % fewer time points,
4 % fewer iterations); none kept.
F51. sw_drv drawn once with the MSB leg's output stage (its W parameter gone): the glitch row on
the schematic went from 9.2 pV*s at typ to 11.6 at fast and 10.9 at slow (`signoff sim
signoff/blom_ladder.toml glitch --corner C`), the light legs' gates now moving well before the
MSB's. Attempts, each at fast: the pull-down MON2/MOP2 2x (12.0) and 4x (12.3) and halved (14.0),
all worse; the pull-up MON1/MOP1 2x, 20.5 um in four fingers: 6.8 at fast, 9.07 at slow, 9.3 at
typ, kept. The rising gate (make) sets when a leg's current moves.

F52. The drawn sw_drv, extracted: its first layout (one track a net, the tracks' heights shaken by
fixed seeds until every drop found a column) doubled the block bench's delay, 1.12 to 2.16 ns
up and 2.25 down at typ: the latches' nodes, paced by 0.3 um pull-ups, carry the routes' capacitance,
and latch N's and latch P's routes differed, so D's up and down edges reached the gates 90 ps
apart. The macro's glitch at typ: 22.6 pV*s. Fix: the two chains drawn as two halves, one drawing
shifted, each net and its twin on one track height with their drops in the same places (NA and
PA, which cross between the halves, on tracks of their own): up and down 2.629 and 2.648 ns, the
glitch at typ 11.96 pV*s (schematic 9.3). Further attempts on the input buffer, whose up path
(D2) has one LV stage more than its down path (DB): MI1P 1.6 um in place of 1.35 (the block bench's
up and down delays then equal to 0.5 ps) gave 20.6 at typ; 1.2 um gave 5.58 at typ but 13.97 at fast;
1.05 um 3.78 at typ, 9.14 at fast, 15.8 at slow; so the skew between the MSB's up edge and the
light legs' down edges moves with the corner by about one LV stage's delay on a routed node. A pass
gate in DB's path (two stages on both paths; 1, 2, 4 and 8 um) gave 56, 40, 38 and 52 at typ.
Fix: the four input-buffer devices at three times their widths (MI1P 4.05, MI1N 3, MI2P 6, MI2N 3
um), so that the routes' 10 fF on DB and D2 weigh little: 5.32 at typ, 5.66 at fast, 4.98 at slow
(`signoff sim signoff/blom_ladder.toml glitch --corner C`, every leaf but st_comp extracted).

F53. KLayout ends a script that raises SystemExit with exit status 0, silently: a layout script
that found no track for a net would have left make's recipe passing. Fix: each layout script stops
through fail(), which writes the message and exits with status 1.

F54. DRC of the first sw_drv layout: gate bars' Metal1 0.16 um from the strips' ends (M1.b, 0.18),
pads under M1.d's 0.09 um2, drops under M3.d's 0.144 um2, a moved drop's Via3 past its track's end
(M4.c1), ntap ends 0.4 um inside the well (NW.e1, 0.62 in thick oxide), thick oxide 0.4 um apart
between rows (TGO.e, 0.86), and PCells off the 5 nm grid where the row's spare width was shared
out. Fixes: the bars 0.20 um off, 0.29 x 0.33 um pads, drops at least 0.6 um long, drops kept
inside their track's span, taps 0.55 um short of the well's edge, thick oxide and wells drawn as
merged regions (gaps under 0.86 um and under 2 um of one net filled; two nets' wells 2 um apart
or the script fails), and positions rounded to 10 nm. The twin tracks' first cut put NA and PA,
whose spans overlap, on one height: LVS found them shorted; a net and its twin share a height only
where their spans are apart.

F55. The other leaves' layouts (out_load, en_ctl, vi_conv, cas_bias): en_ctl's lone 0.3 x 0.4 um
port pads under M2.d's 0.144 um2 (now 0.6 um long); vi_conv's input pair and mirror row PMOS more
than 20 um from a well tie (LU.a; ties at both ends of the pair and along the mirror well);
cas_bias's bent rppd RA and RS 1.2 and 2.3 % long in LVS, the PCell's l being one segment's length
with 2w + 0.18 um added a bend (segment (L - b (2w + 0.18)) / (b + 1), on the 10 nm grid); a gate
bar's Metal1 0.17 um from the strips (M1.b, now 0.20); a moved drop's Via3 past its track's end
(M4.c1; tracks now run 2.5 um past their outermost terminals). A block bench that included the
kit's standard-cell file defined sg13g2_buf_1 twice beside signoff's own; the include went.

F56. The dnl bench with the first sw_drv extraction (F52): every run at typ, nominal and ten
samples, stopped with 'timestep too small' (nodes vref and vdvdd#branch, 6.4 and 12.1 us), and
with the schematic sw_drv in its place the nominal run passed (DNL 0.1405 LSB). With the second
layout's extraction the nominal run passed again, but 3 of 10 samples at typ stopped the same
way; with the input buffer at three times its widths (F52), 2 of 10 (samples 7 and 8, 3.19 ns
after the code edges at 3.2 and 16.0 us, while the drivers switch). Cause, as in F48: the buffer
draws three times the charge an edge from the gated rail DVDDG, held by CDG's 90 fF. Fix: CDG at
14 um x 14 um (about 280 fF): samples 1..8 at typ then ran through (`signoff sim
signoff/blom_ladder.toml dnl --corner typ --samples 8`), and the glitch at typ is 7.82 pV*s.

F57. st_threshold, typical sample 4, with every leaf drawn (the device changes drew new mismatch
values): bit 7's static searches did not bracket a trip (V_d 115 and 8.7 mV for the high trip at
1.0 and 2.0 uA), so the mismatch rows had no figure. The sample's ladder puts about 0.5 LSB
between bit 7 and its lower bits (its DNL at 127 -> 128 is 0.49 LSB, within the 0.9 limit), and
the trip's added current, 1.5 LSB less that difference, lay outside the 1 uA searched. Fix: the
searches run from 0.5 to 2.5 uA, 1 uA either side of the nominal trip, wide enough for a bit at
the DNL limit; the figures' formula and limits are unchanged.

F58. The CI run of commit 5283b1f, every leaf drawn and extracted: 11 of 30 dnl runs (1 at typ, 6
at slow, 4 at fast), the self-test bench's four slow runs, st_threshold at slow and two model
runs stopped with 'timestep too small', each about 3 ns after a code or test edge, while the
drivers switch (ngspice names node vref or none). The run also took 2,144 s for the macro's rows
(271 CPU-minutes of runs against about 200 with the schematic leaves: dnl 106, st_threshold 57,
selftest 40, model 28). Attempts, each with `signoff sim signoff/blom_ladder.toml BENCH --corner
C` on scratch copies or with ngspice on copies of a failed run's deck (slow sample 3, stopped at
3.2 us; slow sample 2, at 6.4 us):
1. sw_drv's 210 coupling capacitors between signals each split into two to AVSS (every net
   keeping its total capacitance): the copy of slow sample 3 ran through, but the dnl bench at slow
   then stopped in 3 of 11 runs and the self-test at slow in all five.
2. The other solver settings on the deck of slow sample 2: Newton's iteration limit itl4 100,
   gmin 1e-10, abstol 1e-10 with vntol 1e-5, and trapezoidal integration all stopped; rshunt 1e9
   (from 1e11) and trtol 300 (from 600) ran through, but rshunt 1e9 in the dnl bench at fast then
   stopped 9 of 11 runs; st_threshold, which stopped too, already runs at trtol 20.
3. One leaf at a time back to its schematic in that deck: with vi_conv, cas_bias or st_comp
   schematic the run went through, with sw_drv schematic it stopped at 5.0 us, with en_ctl and
   out_load schematic at the same 6.4 us; with sw_drv schematic and the rest extracted the dnl
   bench at slow stopped in 2 of 11 runs, at fast in 1 of 11, and the self-test at slow in 2 of 5.
4. sw_drv alone extracted (with ladder_core), the other leaves schematic: the dnl bench stopped in
   5 of 11 runs at slow and 5 of 11 at fast, the self-test at slow in all five; the glitch row then
   read 8.44, 9.50 and 6.36 pV*s at typ, slow and fast.
5. The CI run of commit 6cdbe6c, every leaf but ladder_core as schematic, stopped 12 of 30 dnl
   runs and one self-test run all the same: the schematic driver alone is enough. On its
   schematic, at typ (`signoff sim signoff/blom_ladder.toml dnl --corner typ`, 11 runs each): the
   input buffer and CDG back to their first cut's sizes (F52, F56), 5 of 11 runs stopped; the
   output PMOS MON1 and MOP1 back to 10.25 um (from F51's 20.5 um), none of the runs had stopped
   when they were ended at about 80 % of the count. The twice-strong rising edge into the light
   legs' gates (the same stage now drives all nine legs) is what stops them. Kept: MON1 and MOP1
   at 10.25 um; the glitch row, a stretch row, waits (F51's 11.6 and 10.9 pV*s at fast and slow on
   the schematic with that stage).
The stops move with any change to the netlist, so no single capacitor or setting tried is their
cause. Kept, for now: the macro's rows simulate
ladder_core's extraction and the other leaves' schematics, as before the leaves were drawn, and
each leaf's own configuration judges its drawing on its extraction; signoff/pending
leaves_extracted_in_macro holds the rest, with these attempts. On the schematic driver the glitch
row misses (17.65, 18.0 and 14.85 pV*s at typ, slow and fast): its input buffer is sized for the
drawn driver's routes (F52), which the schematic leaves out (signoff/pending, the glitch row).

F59. The cause of F58's stops, found on the deck of slow sample 2 from the CI run of commit
a263739 (every leaf but ladder_core schematic; 'timestep too small' at 10.4028 us, reproduced in
scratch): with `set ngdebug` ngspice reports 'non-convergence, node vref is nan'. A Newton
iterate goes to NaN, so every node fails its test and the first one listed (VREF) is named; no
shorter step recovered from it. The last accepted steps before a stop spanned a whole driver edge
(GP3 from 2.55 to 0.53 V in one 0.4 ns step) or, at reltol 1e-3, the whole 1 ns input ramp in one
step (2.600 to 2.601 us). Ten slow mismatch samples each (fast where named), in scratch copies of
the CI decks, counted stops:

| Change to the dnl deck | Stopped | CPU a run |
|---|---|---|
| none (reproduces the CI run's five stops at the same instants) | 5 of 10; fast 1 of 10 | 200 s |
| maxord 1 (backward Euler) | 1 of 10 | 700 s |
| reltol 1e-3 at slow | 10 of 10 | - |
| cap_cmim as an ideal capacitor (its 55 mOhm series resistor gone) | 7 of 10 | - |
| rppd and rhigh as ideal resistors | 4 of 10 | - |
| series resistors (0.9..7.5 kOhm) into legs 0..6's gates | 7 of 10 | - |
| legs 0..6's gate lines loaded to the MSB's capacitance | 1 of 10 | 250 s |
| twelve breakpoints in each code's first 5 ns | 0 of 10; fast 0 of 10 | 460 s |
| breakpoints at 0.5, 2.0 and 3.0 ns | 0 of 10; fast 1 of 10 | 270 s |
| breakpoints at 0.5 and 2.5 ns | 1 of 10 | 255 s |
| breakpoints at 0.5, 1.5, 2.0, 2.5 and 3.0 ns | 0 of 10; fast 0 of 10 | 260 s |

(CPU figures of the last five rows come from runs that shared the cores two to one.) The twelve
breakpoints moved the sampled values by 0.5 uV at slow and 8 uV (0.002 LSB) at fast. Kept: the five
breakpoints, benches/edge_steps.spice, in the dnl and model benches. Not yet run: the whole CI with
them, the typical corner with them, and the macro's rows with the other leaves extracted.
The clean-clone CI run of commit eb07a0c ran all 30 dnl runs through (worst DNL 0.4521 LSB, fast
sample 9; worst INL 0.2639 LSB, slow sample 9; the mid-scale sigma 0.150 LSB at typ), but the model
bench's typical sample 2 stopped at 12.0012 us, 1.2 ns after a code edge, between the breakpoints at
1.0 and 1.5 ns: the five breakpoints are not enough for every run. Not yet tried: a breakpoint at
1.25 ns, or the twelve of the table above in the model bench alone.

F60. The model bench's typical sample 2 stopped with 'timestep too small' at 12.0012 us, 1.2 ns
after a code edge (CI run of commit eb07a0c), while the dnl bench's own typical sample 2 ran
through. The model bench's count was the dnl bench's but for rshunt: 1e12 there, where F42 had
moved the dnl bench to 1e11. A scratch copy of the stopped deck stopped at the same instant; with
rshunt 1e11 it ran through, and so did sample 1 (`ngspice -b` on copies of the CI decks). At 1e11
the operating points' leg currents moved by 0.03 % and the supply gain came out about three times
larger (the shunts' own currents follow AVDD), so the operating points go back to 1e12 after the
count (`option rshunt=1e12` with reltol 1e-4). Fix in benches/model_tr.spice; `signoff sim
signoff/blom_ladder.toml model --corner typ` then ran the nominal run and all three samples through,
supply gain 0.008165 %/V as before, dnl_gap 0.0005 LSB nominal and 0.0006..0.0007 LSB in the
samples.

F61. The macro's rows on every leaf's extraction again, after F59's breakpoints (attempt 6 of
F58, a scratch configuration with every leaf's layout and extraction; `signoff sim CONFIG dnl
--corner slow` and `signoff sim CONFIG selftest --corner slow` on the circuits of commit 1598ae2):
5 of the 11 dnl runs at slow stopped with 'timestep too small', all 3.6 to 4.0 ns after a code
edge (codes 64, 128 and 160, the major carries), past the last breakpoint at 3.0 ns: the extracted
drivers' edges last longer. With breakpoints every 0.5 ns out to 6.0 ns (scratch copies of the
five decks) all five ran through, at 410..430 s a run against about 260 s on the schematic
leaves. The self-test at slow stopped in 4 of its 5 runs (2.25, 3.74, 3.74 and 25.6 us), a bench
without such breakpoints. Not adopted: the self-test's and the other whole-macro benches' edges
would need the same treatment, and at 60 % more time a run CI's budget (signoff/pending
ci_run_budget) is further out of reach. The macro's rows stay on ladder_core's extraction and the
other leaves' schematics (signoff/pending leaves_extracted_in_macro).

F62. VSWH's droop at the 127 to 128 step in the whole macro (step bench's vswh_droop_mv, no row
judges it) is 10.227, 10.625 and 10.951 mV at slow, typ and fast in the CI run of commit 3ed9b66,
back within 1 mV in 34..40 ns: over the architecture's budget for cas_bias (at most 10 mV,
recovered within 100 ns; DR14), where the first-cut drivers gave 8.4..8.75 mV (F5) and the
drivers with an output stage sized a leg each 6.86..6.93 mV, after which the reservoir went from
177 to 129 pF (F6). Read from the run's step logs while writing this
datasheet; not investigated further. Likely cause, not measured: sw_drv is one cell now, so all
nine legs' output stages and input buffers are the MSB leg's size, and each stage that switches
draws its crossing current and its own gate charge from VSWH. cas_bias's own row (its block bench,
a 0.65 pC step) gives 4.9 mV on its extraction. Scratch runs (`signoff sim
signoff/blom_ladder.toml step --corner fast` on copies of the tree with cas_bias's netlist
edited, no layout drawn): MOS capacitor MCR 26 devices instead of 22, 9.823 mV (recovered in
43.5 ns); 30 devices, 8.887 mV (46.2 ns); the MIM CR doubled (8 units of 74 um), 8.139 mV
(45.3 ns); unchanged, 10.951 mV (40.2 ns). So about 20 pF more reservoir (eight more MCR devices,
four more rows of the capacitor array, about 13,000 um2 more of cas_bias) meets the budget with
about 10 % margin at fast. Fix: MCR 30 devices (cells/cas_bias.sch), layout/cas_bias.py's capacitor
array fifteen rows of two (cas_bias 64,188 um2 from 50,297); `signoff run signoff/cas_bias.toml`
passes (its block droop 3.848 mV) and `signoff sim signoff/blom_ladder.toml step --corner fast`
gives 8.887 mV, recovered in 46.2 ns. The clean-clone CI run of commit 792fbee: 8.538, 8.759 and
8.887 mV at slow, typ and fast, recovered within 39..46 ns, every row of the macro met.

F63. vi_conv's op-amp loop on its extraction missed the stability row's 60 deg, and both
phase-margin benches overstated it. Measured by Middlebrook's double injection between VX and
VXI (the vi_conv_blk bench after the fix below, `signoff sim signoff/vi_conv.toml vi_conv_blk
--corner C` on the extracted vi_conv alone): 65.2, 51.9 and 62.7 deg at typ, slow and fast, with
5.4, 3.6 and 7.4 dB of gain margin and the crossover at 7.1, 10.5 and 5.3 MHz; on scratch copies
of the extracted netlist run by ngspice alone, 48.5 deg and 3.5 dB at ff 3.6 V -40 C.
The benches' faults:
1. benches/stability.sp took the current run's ratio as -(1 - ix) / ix. The 1 A injected into the
   driver side splits into ix through the break towards the load and 1 - ix into the driver, so
   Ti = (1 - ix) / ix. On a gain of -10 behind 1 kOhm into 1 kOhm (loop gain 5) the old formula
   gives -61, and on the macro it read about the voltage run's figure: 96 deg for vi_conv's
   schematic at slow, where the loop has 70 (the VSWH loop's figure barely moved, 72.7 deg).
2. benches/vi_conv_blk.sp took A = H / (1 - H) from the closed loop's VX / VREF. That holds only
   where VREF and VXI reach VX by the same path; VXI's passes the d1 mirror, so it read 69..76 deg
   where the loop has 52..65.
3. Neither formula had a known-answer test.
Fix of the benches: both decks write the voltage and the current run of each loop
(loop_LOOP_v.txt, loop_LOOP_i.txt) and benches/loopgain.py forms Tv, Ti and T, the phase margin at
every unity crossing and the gain margin; tests/test_loopgain.py holds it to the two-port above,
a three-pole loop of known margins split over unequal impedances, and the same loop in ngspice
broken at two places (one measured voltage run first, the other current run first).
Cause in the circuit (small-signal figures from the operating point at slow): the gain stage M2
(16u/10u, two fingers) put 0.46 pF of gate on d2, so the second stage's pole, gm2 (48 uS) over
d2's and OUT's capacitance, sat near 11 MHz, at the crossover; the drawn OUT's 78 fF of wiring
moved it lower (with OUT's wiring capacitances taken out of the extraction: 72.3 deg at slow).
Rz (60 kOhm, about 3/gm2) put the Miller zero near 3.6 MHz, below the crossover, where it lifted
the phase but held the gain near gm1 (Rz - 1/gm2), about 2, beyond it: hence the gain margin.
The d1 mirror's pole (ML1, ML2 and the start-up sensor MSN, about 0.8 pF against 24 uS, 4.6 MHz)
takes about 15 deg more at the crossover.
Trials on copies of the extracted netlist (sizes edited in the netlist, ngspice alone, no layout
drawn), phase margin / gain margin at typ, slow, fast and ff 3.6 V -40 C:

| Trial | typ | slow | fast | ff 3.6 V -40 C |
|---|---|---|---|---|
| as drawn | 65.2 / 5.4 | 51.9 / 3.6 | 62.7 / 7.4 | 48.5 / 3.5 |
| Cc 36 um square alone | 87.7 / 5.7 | 63.2 / 3.7 | 89.3 / 7.9 | 65.1 / 3.7 |
| Rz halved alone | 48.2 / 11.4 | 54.9 / 10.7 | 40.3 / 10.6 | 45.1 / 9.6 |
| Rz 1.5 times alone | 9.7 / 0.9 | -9.9 / -1.0 | 41.0 / 3.0 | -10.3 / -1.0 |
| M2 4u/5u a finger | 90.0 / 7.3 | 87.8 / 5.3 | 82.0 / 9.6 | 83.8 / 5.1 |
| M2 4u/5u, Rz 80 um | 75.4 / 12.2 | 83.8 / 10.2 | 65.6 / 14.2 | 75.5 / 10.0 |
| M2 2.4u/3u, Rz 70 um, Cc 28 um | 77.3 / 15.5 | 86.0 / 13.4 | 67.8 / 17.7 | 78.6 / 13.3 |
| M2 2.4u/3u, Rz 70 um, Cc 30 um (kept, drawn at 2.5u a finger: F64) | 80.6 / 15.6 | 89.6 / 13.4 | 70.8 / 17.9 | 82.1 / 13.4 |

A larger Cc alone or a smaller Rz alone trades one margin for the other; only a faster second
stage gives both. Not taken: MSN at 1.6u/2u (the same W/L, a twentieth of the gate on d1), which
added about 3 deg at fast. Fix: M2 5u/3u (two fingers of 2.5u, about 40 fF of gate; first drawn
at 4.8u, F64), Cc 30 um square (1.4 pF), Rz 70 um (36 kOhm, 1.7/gm2; the zero near 8 MHz, above
the crossover), drawn in layout/vi_conv.py. `signoff run signoff/vi_conv.toml` at commit 6b34c03:
SIGNOFF PASS, phase margin 81.61, 90.63 and 71.84 deg and gain margin 15.31, 13.17 and 17.63 dB at
typ, slow and fast, crossover 3.54, 3.91 and 3.28 MHz. A larger second-stage current was not
tried. The project rows vi_conv_gain_margin and stability_gain_margin (at least 10 dB) now hold
the gain margin beside the phase margin. The crossings and the rows that a slower loop moves
(startup, wake): docs/corners.md.

F64. The first drawing of F63's fix, M2 4.8u/3u (commit 3b4b7af), stopped three runs of the
macro's rows in its clean-clone CI run with 'timestep too small': the dnl bench's typical sample 6
at 1.60122 us (1.2 ns after a code edge), the startup bench at typ at 1.79026 us (in the AVDD
ramp, AVDD about 1.17 V) and the self-test at slow at 60.1027 us. With `set ngdebug` the startup
deck reports 'non-convergence, node vref is nan', F59's mechanism (a Newton iterate gone to NaN).
The stops are numerical and move with any change: copies of the startup deck ran through with
KLU off, trtol 7, rshunt 1e11 or maxord 1 (not with itl4 100 or gmin 1e-15), and with M2 at any
of 5u/3u, 6.4u/4u, 8u/5u, 9.6u/6u, 3.2u/2u or one finger. Kept: M2 5u/3u, the W/L within 4 % and
the margins within 0.6 deg; copies of all three stopped decks ran through with it, and so did
`signoff run signoff/blom_ladder.toml` (SIGNOFF PASS, all 36 rows). The cause of the NaN is still
not found (signoff/pending leaves_extracted_in_macro, F58..F61).

F65. make dnl failed on the pristine copy in the same CI run: KLayout stopped drawing ladder_core
with 'No such file or directory: /tmp/pnpMPA_code_pre.py'. The kit's PCell library writes each
preprocessed module to the temporary folder under a fixed name and deletes it after loading, so
make test's layout run in the clone and make dnl's in the copy, started together, removed each
other's. Fix: the Makefile runs each layout (and its picture) with TMPDIR set to build/tmp/NAME.

F66. vi_conv layout, substrate ties: the top 2 um of MN0's Activ (10 um wide, from 13 to 23 um)
lay over 20 um from every p-tie (the guard ring's top edge at 1 um, the tie strip at 59.65 um),
against the kit's LU.b as its text reads (any portion of N+ Activ in PWell within 20 um of a
tie): 'Max. space from each part of N+Activ outside NWell to a substrate tie is 20.0 um' at
(98.24, 22) on commit d3d9802. The kit's deck, as `signoff run` calls it, flags only an N+ Activ
shape that touches nothing of the ties grown by 20 um, so it passed. Fix: a 1 um ptap column from
the Rset row's bottom up to the tie strip, 1.5 um from Rset's right dummy and from MN0, joined to
the strip in Activ, pSD and Metal1. A KLayout script outside the project (N+ Activ outside NWell
less the ptaps grown by 20 um, square and octagonal growth) found no part left in any of the seven
drawn leaves; `signoff run signoff/vi_conv.toml` at commit ce6f53e: SIGNOFF PASS, the same area,
the worst phase margin 71.84 deg (fast) and gain margin 13.17 dB (slow), as before.
