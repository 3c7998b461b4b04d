# blom-ladder

blom-ladder is an 8-bit current-steering DAC hard macro for IHP SG13G2 (sg13_hv devices on
AVDD 3.0..3.6 V, sg13_lv logic on DVDD 1.08..1.32 V, -40..105 C), for a microcontroller
family. A W-2W ladder of one NMOS unit divides 256 uA into binary legs (1 uA LSB, 255 uA full
scale); each leg is cascoded and steered into one of two on-chip 2 kOhm rppd loads, so
Vp - Vn = 2 kOhm x (2 code - 255) uA (4 mV a LSB, -0.51 V to +0.51 V). An on-chip self-test
compares every bit with the sum of its lower bits and the terminating unit, against a
+-1.5 LSB window, in fewer than 256 cycles of a 10 MHz clock.

Status: the whole DAC at transistor level with its power-down mode (pin EN), its Verilog-A
model, the self-test sequencer's RTL bench and OpenROAD flow, tested measurement scripts
(tests/), and a datasheet (docs/datasheet.md). Every leaf is drawn (layout/NAME.py, each a short
KLayout script with the matching its block needs), each clean in DRC and LVS in its own
configuration (signoff/NAME.toml) with one row on the block alone on its extraction. The macro's
rows simulate ladder_core's extraction and the other leaves' schematics: with every leaf
extracted, transient runs stop with 'timestep too small' at the drivers' edges (docs/failures.md
F58, F61). The macro is not assembled yet: the routes between the leaves are estimated
(spice/wire_loads.spice). Not signed off: in the last whole run every required row of the macro was met
and five leaves passed, but ladder_core's area and out_load's match with mismatch are open, and
CI's run budget is exceeded (Results, below); the glitch row, a stretch row, is missed.
What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 VREF 0.6 V ─►┌─────────┐ IREF 32u ┌──────────────────────────────────────────┐
   (bench)    │ vi_conv │─────────►│ ladder_core                              │─► OUTP ┐ out_load
              │ Miller  │          │ 16-unit reference string ─ VG ─ W-2W of  │─► OUTN ┘ 2x 2k rppd
              │ + Rset  │ IBIAS    │ unit strings, cascodes, switch pairs,    │─► DUMP (AVDD)
              └─────────┘──┐ ITH   │ test switches; legs b7..b0, terminating  │─► TA, TB ──┐
                           ▼   │   └──────▲─────────────────▲─────────────────┘            ▼
                     ┌───────────┐ VCAS   │                 │ GP GN GA GB per leg     ┌─────────┐
                     │ cas_bias  │────────┘          ┌──────┴───────┐               │ st_comp │─► CMP
                     │ replica + │ VSWH ────────────►│ sw_drv x9    │◄─ D[7:0]      │ mirror, │
                     │ VSWH reg. │ (regulated)       │ level shift, │◄─ TA_j TB_j TT│ rhigh,  │◄─ THS STB
                     └───────────┘                   │ crossing     │   (DVDD)      │ ±1.5 LSB│
                               └──── ITH ───────────►└──────────────┘               └─────────┘
 EN ─►┌────────┐ ENA, ENAB (AVDD): power-down of vi_conv, cas_bias, sw_drv
(DVDD)│ en_ctl │──────────────────────────────────────────────────────────
      └────────┘
 st_seq (SystemVerilog, 10 MHz): CLK RSTN START EN CMP ─► TA[7:0] TB[7:0] TT THS STB FLAG[7:0] DONE
```

Leaves, one block a file, drawn in xschem (cells/) and laid out by a KLayout script each
(layout/): vi_conv, cas_bias, ladder_core, sw_drv (drawn once, with the MSB leg's output stage,
and placed nine times), st_comp, out_load, en_ctl. The level above them is hand-written SPICE
(spice/blom_ladder.spice) with the estimated wire loads of the routes between them
(spice/wire_loads.spice). Ports: docs/interfaces.md. The layouts (`make layout`; pictures `make
layout-png`): [vi_conv](docs/vi_conv.png), [cas_bias](docs/cas_bias.png),
[sw_drv](docs/sw_drv.png), [st_comp](docs/st_comp.png), [out_load](docs/out_load.png),
[en_ctl](docs/en_ctl.png), and ladder_core:

![ladder_core, 360 um x 232 um](docs/ladder_core.png)

## Results

All figures below come from one run: `.ci/run` (which runs `make test`: `signoff run
signoff/blom_ladder.toml`, with the measurement scripts' tests and each leaf's `signoff run
signoff/NAME.toml` beside it; and `make dnl` beside that on a pristine copy of the checkout) on a
clean clone of commit 3316cd6, 2026-12-25, on 8 cores with an empty HOME, at the corners typ,
slow and fast (dnl and inl with 10 mismatch samples a corner, the trip points with mismatch on 5
and the model's gap on 3 typical samples). The macro's rows ran on the drawn ladder_core's
extraction (fingers joined) with the other leaves' schematics ("met on the schematic" in
signoff's words; signoff/pending leaves_extracted_in_macro says why). The run took 45.4 minutes
and 312 CPU-minutes of user and system time, over CI's budget of about 30 minutes and 200
CPU-minutes (open: signoff/pending ci_run_budget).

Verdicts: blom_ladder SIGNOFF PASS (all 36 rows, the lock and the three planted faults); vi_conv,
cas_bias, sw_drv, st_comp and en_ctl SIGNOFF PASS; ladder_core SIGNOFF OPEN (its area goal) and
out_load SIGNOFF OPEN (its match with mismatch), both on the pending list; the measurement
scripts' tests: 209 passed, 0 failed. Only SIGNOFF PASS on every configuration would sign the
macro off, and the macro is not assembled yet.

| Row | Quantity | Limit | Worst (where) | Range over the run | Status |
|---|---|---|---|---|---|
| dnl | largest \|DNL\|, 10 mismatch samples a corner | <= 0.9 LSB | 0.4522 LSB (fast sample 9) | 0.0638 .. 0.4522 | met |
| dnl_typ | largest \|DNL\|, nominal devices | <= 0.9 LSB | 0.1371 LSB (typ) | - | met |
| inl | largest \|INL\|, endpoint fit, 10 samples a corner | <= 1 LSB | 0.2639 LSB (slow sample 9) | 0.0564 .. 0.2639 | met |
| typ_inl | largest \|INL\|, nominal (project row) | <= 1 LSB | 0.1161 LSB (typ) | - | met |
| dnl_mid_sigma | sigma of DNL at 127 -> 128, 10 typical samples (project row, DR5) | <= 0.2 LSB | 0.14964 LSB (typ, sigma of 10 samples) | - | met |
| ladder_split | largest 2^k x split error of stage k (project row) | <= 0.25 LSB | 0.16987 LSB (fast) | 0.12899 .. 0.16987 | met |
| span | Vp - Vn, code 255 less code 0 | >= 0.9894 and <= 1.0506 V | 1.0192 V (fast) | 1.0192 .. 1.0193 | met |
| settle | 127 -> 128 within 2 mV, real edges | <= 500 ns | 3.96 ns (slow) | 2.5 .. 3.96 | met |
| glitch | 127 -> 128 glitch impulse (stretch) | <= 10 pV*s | 20.023 pV*s (slow) | 10.688 .. 20.023 | missed (stretch; signoff/pending glitch_on_schematic_driver) |
| psrr_avdd | Vp - Vn p-p, 100 mV p-p 1 MHz on AVDD, code 255 | <= 2 mV | 0.08824 mV (slow) | 0.063751 .. 0.08824 | met |
| psrr_dvdd | Vp - Vn p-p, 100 mV p-p 10 MHz on DVDD | <= 2 mV | 4.6532e-05 mV (slow) | 3.6444e-05 .. 4.6532e-05 | met |
| psrr_dvss | Vp - Vn p-p, 100 mV p-p 10 MHz on DVSS against AVSS (project row, R5) | <= 2 mV | 4.3993e-05 mV (slow) | 3.2447e-05 .. 4.3993e-05 | met |
| stability | smallest phase margin, every loop | >= 60 deg | 72.401 deg (typ) | 72.401 .. 72.869 | met |
| stability_gain_margin | smallest gain margin, every loop (project row) | >= 10 dB | 12.712 dB (slow) | 12.712 .. 17.99 | met |
| startup | 5 us AVDD ramp until IREF, IBIAS, ITH within 1 % | <= 20 us | 15.92 us (slow) | 15.403 .. 15.92 | met |
| iavdd | AVDD current, averaged, code moving | <= 1.2 mA | 0.46277 mA (typ) | - | met |
| pd_iavdd | AVDD current, EN low (project row, DR15) | <= 1 uA | 0.023915 uA (fast) | 0.0036704 .. 0.023915 | met |
| pd_idvdd | the macro's DVDD current, EN low (project row, DR18) | <= 0.1 uA | 0.0031273 uA (fast) | 0.0001151 .. 0.0031273 | met |
| wake | EN's rise to Vp - Vn at code 255 within 0.5 LSB (project row, DR17) | <= 20 us | 10.986 us (slow) | 9.868 .. 10.986 | met |
| st_threshold_high | self-test high trip | >= 1 and <= 2 LSB | 1.5469 LSB (typ) | 1.534 .. 1.5469 | met |
| st_threshold_low | self-test low trip (magnitude) | >= 1 and <= 2 LSB | 1.5511 LSB (slow) | 1.5268 .. 1.5511 | met |
| st_threshold_high_mismatch | high trip, 5 typical samples (project row, DR8) | >= 1 and <= 2 LSB | 1.6701 LSB (typ sample 4) | 1.5319 .. 1.6701 | met |
| st_threshold_low_mismatch | low trip, 5 typical samples (project row, DR8) | >= 1 and <= 2 LSB | 1.5806 LSB (typ sample 3) | 1.4254 .. 1.5806 | met |
| st_clean | flags on an unfaulted part | <= 0 flags | 0 flags (typ) | - | met |
| st_fault | the faulted bit's flag, fault cases 1..3 | >= 1 flag | 1 flag (typ fault_case=1) | - | met |
| st_cycles | cycles from START to DONE at 10 MHz | <= 256 cycles | 237 cycles (typ) | - | met |
| st_fault_wake | fault case 2 flagged after a wake-up (project row, DR19) | >= 1 flag | 1 flag (typ fault_case=2 wake=1) | - | met |
| st_cycles_wake | its cycles | <= 256 cycles | 237 cycles (typ fault_case=2 wake=1) | - | met |
| model_dnl | \|model's largest \|DNL\| - transistors'\|, nominal | <= 0.2 LSB | 0.0052 LSB (fast) | 0.0005 .. 0.0052 | met |
| model_dnl_mismatch | the same, 3 typical samples (project row, DR9) | <= 0.2 LSB | 0.0006 LSB (typ sample 2) | 0.0005 .. 0.0006 | met |
| model_dnl_worst | the model's largest \|DNL\| (project row) | <= 0.9 LSB | 0.1376 LSB (typ) | - | met |
| inl_yield | 200 model seeds within 1 LSB of INL (stretch) | >= 95 % | 100 % (typ) | - | met |
| selftest_model | failed runs of the sequence on the model (project row) | <= 0 runs | 0 runs (typ) | - | met |
| seq_bench | failed checks, sequencer's RTL bench | <= 0 failures | 0 failures | - | met |
| seq_reset | outputs X or Z after reset | <= 0 outputs | 0 outputs | - | met |
| seq_setup | worst setup slack at 100 ns (the flow's slow and fast) | >= 0 ns | 9.6748 ns | - | met |
| seq_hold | worst hold slack (the flow's slow and fast) | >= 0 ns | 0.1048 ns | - | met |
| seq_drc | KLayout DRC markers on the sequencer | <= 0 violations | 0 violations | - | met |

The drawn leaves, each in its own configuration (signoff/NAME.toml: DRC, LVS, extraction and its
row on the block alone at typ, slow and fast), same run:

| Leaf | Box (um2) | Matching | Its row on the block alone, worst | Verdict |
|---|---|---|---|---|
| ladder_core | 83,505 | 66 units point-symmetric, strings interleaved; dummies; guard ring | ladder_split 0.179 LSB (<= 0.25) | SIGNOFF OPEN (area goal, 80,000 um2) |
| vi_conv | 30,398 | mirror units in one common-centroid row with dummies; input pair ABBA; Rset's 25 units in a row with dummies | phase margin 71.8 deg (>= 60), gain margin 13.2 dB (>= 10), by double injection; IREF 0.0033 % off its target (within 1 %) | SIGNOFF PASS |
| cas_bias | 64,188 | replica and regulator pairs ABBA; VSWH's MIMs over its MOS capacitor | VCAS margin 569 mV (>= 150); VSWH droop 3.8 mV (<= 10) | SIGNOFF PASS |
| sw_drv | 2,095 (x 9) | latch N's and latch P's chains as two halves, routed alike | crossing 0.998 VSWH (>= 0.75); delay 3.48 ns (<= 5) | SIGNOFF PASS |
| st_comp | 66,241 | mirror 8 + 8 units ABBA/BAAB; preamp pair cross-quad; rhigh between dummies; latch mirrored | every trip within 1.5 +- 0.35 LSB (worst 1.533) | SIGNOFF PASS |
| out_load | 1,552 | the two loads' units ABABAB with a dummy at each end | each load 2178 Ohm (2 kOhm +- 20 %); match with mismatch, mean - 3 sigma -0.62 % against 0.5 % | SIGNOFF OPEN (the match with mismatch) |
| en_ctl | 511 | none | levels 0.16 uV from the rails (<= 0.1 V); delay 11.3 ns (<= 100) | SIGNOFF PASS |

VSWH's droop at the 127 to 128 step in the whole macro (step bench; the architecture's budget
for cas_bias, at most 10 mV): 8.538..8.887 mV, back within 1 mV in 39..46 ns (same run).
The leaves' boxes sum to 265,250 um2 before the top level's routes, over the architecture's
0.2 mm2 for the whole macro (signoff/pending macro_area). Power-down and the other figures of
the run: docs/datasheet.md; the design review's findings with the run that answers each:
doc/design_review.rst.

## Set-up and use

Needs, on the machine: `signoff` (the project's sign-off command), ngspice 45 with the IHP
SG13G2 kit under $PDK_ROOT (default /opt/pdk), xschem, KLayout, Magic and netgen (used by
signoff for the drawn leaves), Icarus Verilog, OpenVAF (the Verilog-A model),
OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) with OpenROAD and Yosys (the
sequencer's flow), Python 3 (numpy and scipy are installed by the make targets where missing;
matplotlib only by `make plots`).

    make dnl            # INL and DNL of all 256 codes at the typical corner (CORNER=slow|fast)
    make test           # what CI runs: netlists, RTL, the model, the drawn leaves and ladder_core's
                        # extraction, then signoff run signoff/blom_ladder.toml with the
                        # measurement scripts' tests and each leaf's signoff/NAME.toml beside it

Both do their own set-up from a fresh clone (netlists from the schematics, the sequencer for
co-simulation, the compiled model, the leaves' layouts and ladder_core's extraction, the Python
packages).
Also, each with CORNER=typ|slow|fast (another corner name is an error): `make psrr` (the
output's ripple for 100 mV p-p on AVDD, on DVDD and on DVSS against AVSS, in mV and LSB), `make selftest` (each bit's pass/fail flag on the unfaulted
part and the three fault cases), `make yield` (200 mismatch seeds on the model: the INL and
DNL spread, mean, sigma and worst, and the share within +-1 LSB). `make unit` runs the
measurement scripts' tests alone (tests/run_tests.py, Python's unittest; a failing test listed
in signoff/pending as tests:ID is printed as a listed miss). `make model` compiles
model/blom_ladder.va; `make seq_rtl` runs the sequencer's RTL bench and `make seq_flow` its
OpenROAD flow (flow/st_seq.sh: slack at slow and fast, the kit's KLayout DRC). `make layout`
writes build/gds/NAME.gds for every leaf, `make pex` ladder_core's extraction for the benches
(each transistor's fingers joined, layout/join_fingers.py; `make build/pex/NAME.spice` any other
leaf's), `make layout-png` the pictures above, `make plots` the
datasheet's plots (docs/plots.py, from fresh runs of the dnl, step and yield benches).

Sign-off: `signoff run signoff/NAME.toml` for each leaf (its layout's DRC, LVS and extraction,
and its row on the block alone) and `signoff run signoff/blom_ladder.toml` (every row of the
macro), all run by `make test` (the leaves' logs, and the script tests', are printed after the
macro's, from build/test). The last line of each is its verdict: only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list. The corner
crossings outside the locked corners are run by hand (signoff/crossings.toml, docs/corners.md).

Datasheet: docs/datasheet.md (use, pins, supplies, every row's figure, the self-test's flags
and its blind spot, the model, plots). Design notes: docs/failures.md (each design failure, its
cause and fix), doc/design_review.rst (the design review's findings: failing case, severity,
fix, and the test or run that answers each).
