# blom-ladder datasheet

8-bit current-steering DAC hard macro for IHP SG13G2, with an on-chip self-test.
Status: not signed off (see "Sign-off status" below); its figures are the CI run of commit 3316cd6
(2026-12-25), every leaf drawn, the macro's rows on ladder_core's extraction and the other leaves'
schematics.

## What it is

blom-ladder converts an 8-bit code into a differential voltage on two on-chip loads. A W-2W
ladder of one sg13_hv NMOS unit (288 um x 3.45 um), used in series and in parallel, mirrors a
32 uA reference and divides 256 uA into eight binary legs (1 uA LSB, 255 uA full scale) and a
1 uA terminating unit. Each leg is cascoded and steered by a differential switch pair into one
of two 2 kOhm rppd loads returned to AVDD:

    Vp - Vn = 2 kOhm x (2 code - 255) uA        1 LSB = 4 mV, range -0.51 V .. +0.51 V

The full-scale current is set by an on-chip V-to-I converter from a 0.6 V reference and an rppd
set resistor made of the loads' own unit, so the span tracks the loads over process and
temperature untrimmed. The drivers level-shift the 1.2 V code into the switches' gate supply
VSWH (regulated, 2.46 V at typ in the step bench of the CI run of commit 66bb08d) and cross the switch pair's gates so that a leg never stops.

A self-test, run by the production tester in 237 cycles of a 10 MHz clock, compares every bit's
current with the sum of its lower bits and the terminating unit, against a +-1.5 LSB window of
either sign, and latches a flag for each bit that leaves it. The sequencer (st_seq) is a
SystemVerilog block for the chip's logic; the comparator (st_comp) and the test switches are in
the macro.

Block diagram, blocks and ports: README.md, docs/interfaces.md.

## How it is used

1. Supplies: AVDD 3.0..3.6 V (the sg13_hv devices, the loads) against AVSS, DVDD 1.08..1.32 V
   (the code and test inputs' logic levels) against DVSS. Temperature -40..105 C. Grounds: see
   "Supplies and grounds" below.
2. Power: EN high runs the macro; EN low powers it down (see "Power-down" below). After EN
   rises, wait 20 us before using the output and 200 clock cycles before a self-test.
3. Reference: 0.6 V on VREF (the macro draws no DC current from it; the benches drive it
   through 1 kOhm). The span is proportional to VREF.
4. Code: D7..D0, DVDD logic from standard cells; code 0 gives Vp - Vn = -0.51 V, code 255
   +0.51 V. Hold TA7..TA0, TB7..TB0, TT, THS and STB low in normal use.
5. Outputs: OUTP and OUTN, each through its on-chip 2 kOhm load from AVDD (output common mode
   about AVDD - 0.26 V); the benches load each with 1 pF. Settling of the midscale step: within
   0.5 LSB in 3.96 ns at worst (row settle, slow; Results below).
6. Self-test: connect st_seq's TA[7:0], TB[7:0], TT, THS, STB to the macro's pins and its CMP
   input to the macro's CMP; run st_seq on a 10 MHz clock, release RSTN, raise START (an
   asynchronous input, synchronised inside); DONE rises 237 clock edges after the edge that
   samples START; read FLAG[7:0]. Flags and DONE hold until the next START or reset; a START
   during a run restarts it. The code inputs may hold any value during the test. Drive st_seq's
   EN from the macro's EN: st_seq ignores START while EN is low and for 200 cycles after it
   rises, aborts a run when EN falls (DONE stays low, the flags clear) and keeps a finished
   run's flags and DONE through power-down.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| AVDD | supply | 3.0..3.6 V | analog supply, load return |
| AVSS | supply | 0 V | analog ground, ladder sources |
| DVDD | supply | 1.08..1.32 V | logic supply: the digital inputs' buffers and the comparator's output logic |
| DVSS | supply | 0 V | logic ground: every DVDD gate returns to it |
| VREF | analog in | 0.6 V | reference of the V-to-I converter; full scale tracks it |
| EN | logic in | DVDD | 1 = on, 0 = power-down |
| D7..D0 | logic in | DVDD | code; bit j = 1 steers leg j (2^j uA) into OUTN |
| TA7..TA0 | logic in | DVDD | self-test: leg j to the comparator's TA side (its lower bits' sum) |
| TB7..TB0 | logic in | DVDD | self-test: leg j to the comparator's TB side (the bit under test) |
| TT | logic in | DVDD | self-test: the terminating unit to TA (else it goes to AVDD) |
| THS | logic in | DVDD | self-test threshold sign: 1 = high trip (TB > TA + 1.5 LSB), 0 = low trip (TB < TA - 1.5 LSB) |
| STB | logic in | DVDD | self-test strobe: CMP valid 50 ns after STB rises, held while STB is high |
| OUTP, OUTN | analog out | AVDD - 0.51 V .. AVDD | the differential output, on-chip 2 kOhm loads to AVDD |
| CMP | logic out | DVDD | the comparator's decision; 0 while STB is low |

The sequencer st_seq (rtl/st_seq.sv): CLK, RSTN (asynchronous, active low), START, EN, CMP in;
TA[7:0], TB[7:0], TT, THS, STB, FLAG[7:0], DONE out, every output from a flip-flop.

## Supplies and operating conditions

| quantity | min | typ | max | unit | where |
|---|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V | corners slow / typ / fast |
| DVDD | 1.08 | 1.2 | 1.32 | V | corners slow / typ / fast |
| temperature | -40 | 27 | 105 | C | corners slow / typ / fast |
| VREF | | 0.6 | | V | |
| AVDD current | | 0.46277 | 1.2 | mA | row iavdd, typ, code moving (CI run of commit 3316cd6) |
| AVDD current, EN low | | 4.12 nA | 1 uA | | row pd_iavdd (CI run of commit 3316cd6) |
| DVDD current | | 0 (static) | | | the input buffers' edges only |
| sequencer clock | | 10 | | MHz | st_seq, timed at 100 ns |

## Supplies and grounds

AVSS is the analog ground and the substrate: the ladder's sources, the bias and the comparator
return to it. DVSS is the logic ground: every gate on DVDD (the drivers' input buffers, the
comparator's output logic, the power-down input) returns to DVSS, so the logic's switching
current circulates between DVDD and DVSS and none of it flows in AVSS, and the logic inputs,
which the CPU drives against its own ground, are read against that ground. The two grounds
meet only through the substrate and the level shifters' gates (each DVDD-level signal drives
only the gates of AVDD-domain transistors), so they may be joined at the package or the chip's
ground ring; the psrr bench moves DVSS against AVSS by 100 mV p-p at 10 MHz (row psrr_dvss).

## Power-down

EN low (a level of the DVDD logic) stops every static current: en_ctl shifts EN to ENA and ENAB
on AVDD; vi_conv's mirror gate is pulled to AVDD, its op-amp's output and its start-up node to
AVSS (no path from AVDD into the set resistor is held shut by leakage alone, design review
DR15), and the ladder's gate line IREF to AVSS; cas_bias's VCAS and VSWH go to AVSS, so every
switch gate goes to AVSS, both outputs rest at AVDD and Vp - Vn = 0; the drivers' lv input
buffers are cut from DVDD. The comparator's threshold sinks stop with ITH; CMP stays 0. The code
and self-test inputs may hold any level. Wake-up from EN's rise: the bias chain's start-up,
then the ladder's gate line (about 300 pF) charged by the 32 uA reference (design review DR17).

| quantity | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| AVDD current, EN low | 4.12 nA | 3.67 nA | 23.9 nA | 1 uA | supply bench, CI run of commit 3316cd6 |
| the macro's DVDD current, EN low | 0.132 nA | 0.115 nA | 3.13 nA | 0.1 uA | supply bench, CI run of commit 3316cd6 |
| wake-up, EN's rise to code 255 within 0.5 LSB | 9.87 us | 11.0 us | 10.5 us | 20 us | wake bench, CI run of commit 3316cd6 |
| Vp - Vn in power-down | 0 | 0 | 0 | - | wake bench |

No boost of the gate line was needed: the reference charges it within the budget at every corner.

## Results

Every row of the specification and of the project, from one run: `.ci/run` on a clean clone of
commit 3316cd6 (2026-12-25), which runs `make test` (`signoff run signoff/blom_ladder.toml`, with
the measurement scripts' tests and each leaf's `signoff run signoff/NAME.toml` beside it) and
`make dnl` on a pristine copy of the checkout.
Corners: typ (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C), fast (ff,
3.6 V, 1.32 V, 105 C). "Worst" is the figure nearest its limit over the corners and samples that
the row runs; the macro's rows simulate the drawn ladder_core's extraction with the other blocks
as schematics. The run's own table is build/signoff/blom_ladder/spec/table.md.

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
| ladder_core split (block row) | the split on the drawn ladder_core alone | <= 0.25 LSB | 0.17904 LSB | - | met |
| ladder_core area (goal) | signoff's box of the drawn ladder_core | <= 80,000 um2 | 83,505 um2 | - | not met (signoff/pending) |

The other drawn leaves' block rows: README.md, Results.

The yield run's spread (same run; 200 seeds of the model at typ, seeds 1..200; the legs' deviations
drawn from the covariance of 40 copies of the drawn ladder_core): largest \|INL\| mean 0.130,
sigma 0.042, worst 0.287 LSB; largest \|DNL\| mean 0.177, sigma 0.079, worst 0.542 LSB; 100 %
of seeds within 1 LSB of INL and 100 % of DNL (`make yield` prints the same table).

## The self-test's flags

For k = 7 down to 0, st_seq steers bit k to TB, every lower bit and the terminating unit to TA,
and the bits above k by the code. It strobes the comparator once with THS = 1 (is bit k more
than 1.5 LSB above its lower bits and the terminating unit?) and once with THS = 0 (more than
1.5 LSB below?). FLAG[k] = 1 if either compare left the window.

Reading the flags (design review DR1): a branch that is e off shows as +e at its own bit and as
-e at every higher bit, whose sum holds that branch. So a branch 3 LSB off raises its own flag
and usually every flag above it: the lowest flagged bit names the faulty branch. Measured on
the transistors: MSB 3 LSB low flags 10000000; bit 3 3 LSB high flags 11111000; bit 0 3 LSB high
flags 11111111 (flags 7..0), at every corner; an unfaulted part raises none (selftest bench,
typ, slow and fast, CI run of commit 66bb08d).

Blind spot (design review DR2): bit 0's low compare would need bit 0's current to be 1.5 LSB
below the terminating unit's 1 uA, that is negative, so it never fires. A dead LSB (bit 0's
branch carrying nothing) reads -1 LSB at bit 0 and +1 LSB at bit 1, both inside the window, and
passes the self-test. A dead LSB shows in the transfer (DNL -1 at every odd code), not in the
flags.

## Plots

INL and DNL against code at the three corners, nominal devices (the dnl bench's tables):

![INL and DNL at typ, slow and fast](plots/inl_dnl.png)

The 127 to 128 step with real edges at typ (the step bench):

![127 to 128 step](plots/step.png)

INL and DNL of 200 mismatch seeds of the behavioural model at typ (the yield bench):

![yield histogram](plots/yield.png)

The drawn ladder_core (layout/ladder_core.py; 360.0 um x 231.9 um):

![ladder_core](ladder_core.png)

The other drawn leaves (layout/NAME.py, `make layout-png`): [vi_conv](vi_conv.png),
[cas_bias](cas_bias.png), [sw_drv](sw_drv.png), [st_comp](st_comp.png), [out_load](out_load.png),
[en_ctl](en_ctl.png).

Each plot's footer names its run and commit; `make plots` draws them again (docs/plots.py).

## Behavioural model

model/blom_ladder.va (Verilog-A, continuous-time; `make model` compiles it with OpenVAF for
ngspice), module blom_ladder_va, the macro's pins. Parameters: the eight bit weights w0..w7 and
the terminating unit wt (A), the loads rloadp, rloadn (Ohm), the output resistance rout (Ohm,
all legs on one side), the supply gain ksup (1/V about vdd0), vref0, the unit mismatch sigu
and one draw of it (z0..z7, zt), the self-test window ith. The model bench (benches/model.py)
measures them on the transistors at a corner and writes them as a model card
(model_params.spice in its run folder).

The model's parameters as the model bench measured them on the transistors (nominal devices,
the CI run of commit 3316cd6; each corner's card is model_params.spice in its run folder):

| parameter | typ | slow | fast | unit |
|---|---|---|---|---|
| w7 | 127.918 | 117.441 | 139.872 | uA |
| w6 | 64.062 | 58.838 | 70.038 | uA |
| w5 | 32.039 | 29.423 | 35.039 | uA |
| w4 | 16.003 | 14.687 | 17.515 | uA |
| w3 | 7.986 | 7.320 | 8.751 | uA |
| w2 | 3.984 | 3.645 | 4.372 | uA |
| w1 | 1.988 | 1.815 | 2.185 | uA |
| w0 | 0.992 | 0.903 | 1.092 | uA |
| wt | 0.992 | 0.903 | 1.092 | uA |
| rloadp, rloadn | 1999.6 | 2178.1 | 1828.0 | Ohm |
| rout (all legs on one side) | 1639 | 1779 | 243 | MOhm |
| ksup | 0.0082 | 0.0099 | 0.0105 | %/V |
| LSB of Vp - Vn | 3.999 | 3.999 | 3.998 | mV |
| largest \|DNL\|, transistors / model | 0.137 / 0.138 | 0.149 / 0.148 | 0.189 / 0.194 | LSB |
| largest \|INL\|, transistors / model | 0.116 / 0.116 | 0.153 / 0.152 | 0.101 / 0.103 | LSB |

The bench measures at one corner and one mismatch draw in the whole netlist (design review
DR9): each leg's current as the step of OUTN's current from code 0 to code 2^k (the dnl
bench's count, through a 0 V monitor on each output), each load as AVDD less its output over
its current, the output resistance with the loaded output's ladder side 100 mV lower, the
supply gain with AVDD 50 mV up and down, the terminating unit on TA; then it runs the model
over the same 256 codes and compares. The span tracks the loads (the set resistor is their
unit), so the LSB of Vp - Vn holds at 3.998..3.999 mV while the currents move by about 9 % either
way.

## Sign-off status

Sign-off is the `signoff` command (its last line is the verdict; only SIGNOFF PASS is signed
off). In the CI run of commit 3316cd6: signoff/blom_ladder.toml, SIGNOFF PASS (every row, the
locked limits and three planted faults passed; the glitch row, a stretch row, missed); vi_conv,
cas_bias, sw_drv, st_comp and en_ctl, SIGNOFF PASS; ladder_core, SIGNOFF OPEN (its area goal,
83,505 um2 against 80,000 um2) and out_load, SIGNOFF OPEN (the loads' match with mismatch). The
macro is not signed off as a whole, and not yet assembled. Open items, as signoff/pending lists
them: ladder_core's area and the whole macro's; out_load's match with mismatch; the macro's rows
on every leaf's extraction (the simulator stops at the drivers' edges, docs/failures.md F58 and
F61); the glitch row on the schematic driver; the comparator's offset against the design
review's budget (DR8; the trip rows with mismatch, which judge the whole trip, hold);
st_threshold at the crossing ff 3.6 V -40 C stopping in the simulator; st_threshold's strobes at
bits 3..1; two finds in the architecture's out_load entries; the kit's Magic rules counting gate
area as substrate capacitance (tool:). CI's run budget, about 30 minutes and 200 CPU-minutes on 8
cores, stays open: that run took 45.4 minutes and 312 CPU-minutes of user and system time.
