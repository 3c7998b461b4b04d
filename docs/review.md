# Design review: findings and their answers

The findings of the design review of the plan (DR1..DR14, the plan's design review), the
cases of the second review (issue 4) and the repairs of issue 6. Each names the test or run
that answers it and its result. Runs are `signoff sim signoff/blom_ladder.toml BENCH --corner
C` unless said; "pending" names the work that will bring the answer (signoff/pending lists it).
Unless a row names another commit, its figures come from such scratch runs made during issue 6
(commits 591754a to ead9c30), some before the circuits reached their present state at 5b233b0.
The README's Results table holds the figures of one CI run on the present circuits (commit
57069a8); where a figure here differs from that table, the table's is the current one.

| finding | test or run | result |
|---|---|---|
| DR1 one faulted branch raises every higher flag | RTL bench (seq_rtl): all 16 single-branch faults, whole expected flag set; selftest bench, fault cases 1..3 on the transistors | RTL bench: 0 failures, 0 reset unknowns, 204 cycles; selftest on the transistors: each fault case flags its own bit and every bit above it (case 1: 10000000, case 2: 11111000, case 3: 11111111, flags 7..0) at typ, slow and fast; no flag on the unfaulted part |
| DR2 bit 0's low trip needs a negative current | st_threshold: the difference added on TB (high) or TA (low) at each bit's own currents, never a negative leg | all 16 trip points print at typ, slow and fast; bit 0's low trip 1.50 (typ), 1.52 (slow), 1.50 LSB (fast) |
| DR3 TA, TB lower bound | st_comp_blk at slow (ta_min_v, tb_min_v at 128 uA); selftest bench's lowest TA and TB | 1.82 V and 1.58 V at slow (st_comp_blk); selftest: at the strobes the lowest TB is 2.04 (typ), 1.63 (slow; 1.40 in fault case 2), 2.45 V (fast), above 1.2 V; over the sequence TB dips to 8..29 mV for 100..200 ns after bit 7's configuration edge, the 128 uA reaching TB before st_comp's mirror follows (open: signoff/pending DR3_tb_dip) |
| DR4 comparator settling against slot length | st_threshold at the sequence's own timing (first strobe slot1(k) cycles after configuration); selftest's worst residue | bits 6..0 within 0.011 LSB of the static trip; bit 7 0.044 (typ), 0.064 (slow), 0.048 LSB (fast) above it, at or above the 0.05 LSB share (slot1(7) = 8 cycles); selftest's residue (TA - TB at a strobe against its settled value): first strobes at most 0.054 LSB (bit 7), second strobes of the unfaulted part up to 0.37 (typ), 0.23 (slow), 0.48 LSB (fast), worst at bit 4 (CI run of commit 57069a8), above the 0.05 LSB share: the 3-cycle second slot is short at bits 6..2; the unsettled part lies on the passing side of the low compare (open: signoff/pending DR4_second_slot) |
| DR5 unit area for random DNL | unit 288 um x 3.45 um = 994 um2 (DR11); dnl rows with 10 seeds at each corner | dnl with ten seeds: worst DNL 0.109..0.295 (typ), 0.187..0.335 (slow), 0.034..0.304 LSB (fast); worst INL 0.068..0.219, 0.110..0.259, 0.041..0.189 LSB (scratch runs of the dnl bench, `signoff sim signoff/blom_ladder.toml dnl --corner C`); the project row on the midscale DNL's sigma comes with corners and mismatch (issue 7, pending) |
| DR6 AVDD ripple budget | psrr at three corners | avdd_pp_mv 0.073 (typ), 0.094 (slow), 0.060 mV (fast) against 2 mV; VSWH 3.0..6.5 mV p-p and VCAS 1.3..1.4 mV p-p in the same runs, inside that figure |
| DR7 cycles from START to DONE | RTL bench count; selftest cycles | 204 cycles from START to DONE in the RTL bench and in the transistor loop at typ, slow and fast (limit 240; row st_cycles 256) |
| DR8 transresistance R/2 | st_threshold and st_comp_blk | R/2 = 108.5..109.3 kOhm (typ), 67.4..68.2 kOhm (fast, 0.62x); the trip rows are met at fast (1.557 / 1.532 LSB); the offset with mismatch is pending (issue 7) |
| DR9 model weights from the whole netlist | model bench | pending (issue 3: the Verilog-A model is not built) |
| DR10 a ladder of single units splits 0.97:1 | ladder_blk (ladder with cascodes and switches, VCAS from cas_bias), worst 2^k x split of stage k; project row ladder_split <= 0.25 LSB | 0.129 (typ), 0.157 (slow), 0.170 LSB (fast); strings of 4, series 2, terminating 4, reference 16 (docs/failures.md F2) |
| DR11 a short unit misses the random DNL budget | unit 288 um x 3.45 um (994 um2, L = 3.45 um) | as DR5 |
| DR12 one split rule for every stage | ladder_blk at three corners; scratch ladder-alone deck at the five crossings | three corners as DR10; crossings (drains held at 1.0 V): 0.130 (tt 27 C), 0.187 (ss -40 C), 0.133 (ff 105 C), 0.152 (ss 105 C), 0.163 (ff -40 C) LSB; the crossings' own runs of every block come with issue 7 |
| DR13 flipping THS moved the slow diode node | st_comp: one 1.5 uA sink steered between TA and TB, and a TB equaliser for 126..184 ns after THS falls; st_threshold's low trips at the second strobe | within -0.049..+0.019 LSB of the static trip at typ, slow and fast (the first cut read 1.9..3.9 LSB; the steered sink alone -0.10..-0.25 LSB in scratch runs) |
| DR14 VSWH supplies the switch charge | step: vswh_droop_mv and its recovery | 6.93 (typ), 6.86 (slow), 6.93 mV (fast), back within 1 mV in 36, 35, 41 ns (VSWH regulator, 129 pF reservoir); the step draws about 0.66 pC, the switch gates and their lines, since sw_drv's latches moved to AVDD (with them on VSWH it was 1.26 pC; docs/failures.md F5, F6) |

## Repairs of issue 6

| repair | test or run | result |
|---|---|---|
| VSWH a low-impedance supply, its loop in the stability row | step (droop, recovery); stability (pm_deg_sw) | as DR14; phase margin 70.9 (typ), 71.1 (slow), 71.8 degrees (fast); vi_conv's loop 91.0, 96.2, 79.9 degrees |
| Rset of the load's own unit | vi_conv and out_load on one rppd unit, w 2 um, l 46.15 um (6 kOhm): Rset 25 in series, each load 3 in parallel; span | span 1.0193 (typ), 1.0194 (slow), 1.0192 V (fast) |
| st_comp's single steered threshold sink | as DR13 | as DR13 |
| st_comp's notes: 600 um2 a mirror unit | cells/st_comp.sch, read | corrected (600 um2 a unit, 4,800 um2 a side) |
| estimated wire loads | spice/wire_loads.spice, included by the top level (0.2 fF a um of an assumed route) | in every whole-macro bench |
| standard cells through the configuration | [spice] include with $PDK_ROOT | no bench names the kit's path |
| the behavioural cosim demo goes | benches/cosim_demo.sp removed | the sequencer's bench around the model comes with the model |
| st_seq's opening comment | rtl/st_seq.sv, read | three sentences of purpose and operation; the timing and budget moved to docs/interfaces.md and beside the code |
| the macro's operating point, the dnl bench within 3 minutes | docs/failures.md F3; dnl at typ | every code's operating point converges from scratch (256 of 256, gmin stepping, scratch run); dnl is a 25.6 us transient: about 1.5 min at typ, 2.7 min at slow |

## Second review of the plan (issue 4)

| case | answer | state |
|---|---|---|
| 1. The model's DNL gap can be signed, so an optimistic model always passes | The locked row model_dnl now reads "absolute difference between the largest absolute DNL of the model and that of the transistors, same corner and mismatch draw"; the model bench will print dnl_gap_lsb = abs(max abs DNL of the model - max abs DNL of the transistors), so a model at 0.1 LSB against transistors at 0.7 LSB reads 0.6 and fails the 0.2 LSB row. | not built yet: the model bench comes with the model; the case is on signoff/pending (issue4_case1) |
