# blom-ladder: the corner crossings

The locked corners pair each process end with one end of AVDD, temperature and the poly
resistors (typ; slow: ss, 3.0 V, -40 C, wcs; fast: ff, 3.6 V, 105 C, bcs). The architecture
budgets the ladder's systematic split at five crossings (ladder_core row of its "Blocks,
ports and budgets"), asks for the bias chain's stability and start-up at every corner
("Stability and start-up") and checks headroom by hand at 105 C ("Error budgets", headroom);
the design review's DR10 and DR12 name the crossings ss 105 C and ff -40 C. The gain rests on
rppd against rppd and the self-test's threshold on rhigh, so the passives are also set
against the transistors (rppd and rhigh at wcs with ff devices, at bcs with ss devices).
These crossings are run once, by hand, one block's shortest bench a case; they are not CI
rows (signoff/crossings.toml says why).

## Cases

| case | name | process | AVDD | temp | res, cap, hbt | DVDD |
|---|---|---|---|---|---|---|
| a | slow (locked corner, the reference) | ss | 3.0 V | -40 C | wcs | 1.08 V |
| b | ff_hot_3v0 | ff | 3.0 V | 105 C | bcs | 1.08 V |
| c | ss_hot_3v0 | ss | 3.0 V | 105 C | wcs | 1.08 V |
| d | ff_res_wcs | ff | 3.3 V | 27 C | wcs | 1.2 V |
| e | ss_res_bcs | ss | 3.3 V | 27 C | bcs | 1.2 V |
| f | ff_cold_3v6 | ff | 3.6 V | -40 C | bcs | 1.32 V |

## How they were run

signoff/crossings.toml includes signoff/blom_ladder.toml and adds the cases b..f as corners;
signoff accepted it (`signoff validate`) and refused nothing. Each run was

    signoff sim signoff/crossings.toml BENCH --corner CASE --samples 0 -j 1

with nominal devices (--samples 0 leaves out the rows that have mismatch samples), on the
schematics, three runs at a time. They ran in a clean export (`git archive`) of commit 1d690a9
with this signoff/crossings.toml added and `make netlists` run there: the shared working
tree changed under a first round (another block's uncommitted layout switch and wire loads),
so that round's figures are not used. The cells, benches, spice/ and signoff/blom_ladder.toml
at 1d690a9 are those of a4c14db. Not covered: the commits after 1d690a9 (073a607, the
self-test's timing; 596a9af, st_threshold's current monitors; 07cc65e, the drawn ladder_core's
extraction in the whole-macro benches and its wire loads removed). The figures below are of the
ladder_core schematic with its estimated wire loads; the same commands at a later commit rerun them. The figures below are the runs' printed lines; a row's
verdict is signoff's ("met"), where the bench has a row; a figure without a row is compared
with the architecture's budget for that block by reading.

## Results

| bench (block) | figure | limit | a slow | b ff_hot_3v0 | c ss_hot_3v0 | d ff_res_wcs | e ss_res_bcs | f ff_cold_3v6 |
|---|---|---|---|---|---|---|---|---|
| vi_conv_blk (vi_conv) | pm_deg, by the former closed-loop formula, which overstated it (superseded below) | >= 60 (budget) | 84.6 | 75.9 | 86.4 | 87.9 | 79.9 | 77.6 |
| | iref_ripple_pct (100 mV p-p, 1 MHz) | <= 0.1 (budget) | 0.085 | 0.071 | 0.071 | 0.077 | 0.078 | 0.085 |
| | iref_ratio_err_pct | none (span budget) | 0.0006 | 0.0024 | 0.0015 | 0.0012 | 0.0014 | 0.0014 |
| | iref_ua | 32 uA at typ, follows VREF/Rset | 29.38 | 35.01 | 28.68 | 29.11 | 35.54 | 35.87 |
| stability (vi_conv, cas_bias) | pm_deg (row stability), with the former sign error, which overstated vi_conv's loop (superseded below) | >= 60 | 71.10 met | 72.08 met | 72.58 met | 70.73 met | 71.11 met | 69.64 met |
| startup (bias chain) | settle_us (row startup) | <= 20 | 15.79 met | 16.11 met | 18.78 met | 17.01 met | 14.14 met | 12.90 met |
| ladder_blk (ladder_core) | split_worst_lsb (row ladder_split) | <= 0.25 | 0.157 met | 0.173 met | 0.132 met | 0.152 met | 0.110 met | 0.188 met |
| | split_lsb_b7, b6, b5 | | -0.145, 0.134, 0.157 | -0.173, 0.000, 0.030 | -0.132, 0.027, 0.047 | -0.152, 0.061, 0.084 | -0.110, 0.088, 0.101 | -0.188, 0.108, 0.140 |
| step (sw_drv) | settle_ns (row settle) | <= 500 | 2.49 met | 4.61 met | 5.17 met | 2.22 met | 3.29 met | 1.63 met |
| | vswh_droop_mv, vswh_recover_ns | <= 10 mV, <= 100 ns (budget, DR14) | 6.86, 34.6 | 6.60, 42.5 | 6.22, 48.3 | 6.55, 35.5 | 7.28, 36.2 | 7.84, 28.2 |
| st_comp_blk (st_comp) | high/low trip at 1 uA | 1..2 (1.5 +- 0.35 budget) | 1.518 / 1.515 | 1.523 / 1.517 | 1.518 / 1.514 | 1.527 / 1.523 | 1.524 / 1.517 | 1.536 / 1.530 |
| | high/low trip at 128 uA | 1..2 | 1.514 / 1.511 | 1.518 / 1.511 | 1.514 / 1.510 | 1.521 / 1.517 | 1.518 / 1.513 | 1.527 / 1.521 |
| | low trip at the second slot, 1 / 128 uA | 1..2 | 1.507 / 1.429 | 1.469 / 1.461 | 1.491 / 1.435 | 1.496 / 1.448 | 1.493 / 1.470 | 1.495 / 1.471 |
| st_threshold (st_comp on the macro) | high_lsb (row st_threshold_high) | 1..2 | 1.587 met | 1.553 met | 1.552 met | 1.569 met | 1.565 met | **failed to run** |
| | low_lsb (row st_threshold_low) | 1..2 | 1.553 met | 1.472 met | 1.468 met | 1.550 met | 1.472 met | **failed to run** |
| span (out_load, vi_conv) | span_v (row span) | 0.9894..1.0506 | 1.0194 met | 1.0191 met | 1.0195 met | 1.0194 met | 1.0192 met | 1.0187 met |
| dnl (whole DAC) | dnl_worst_lsb (row dnl_typ) | <= 0.9 | 0.148 met | 0.192 met | 0.112 met | 0.127 met | **failed to run** | **failed to run** |
| | inl_worst_lsb (row typ_inl) | <= 1.0 | 0.153 met | 0.102 met | 0.077 met | 0.108 met | **failed to run** | **failed to run** |
| | run time | about 6 min | 321 s | 427 s | 373 s | 153 s | 80 s (stopped) | 94 s (stopped) |

st_threshold printed strobe_errors = 0 at every case that ran. st_comp_blk's trips are on its
own ideal 4 uA ITH, so they show the comparator alone; st_threshold shows it on the macro.

### What failed

- dnl at e (ss_res_bcs) stopped with 'timestep too small' at 12.8 us (the input edge of the
  step to code 128; ngspice names node vref), and at f (ff_cold_3v6) at 21.8 us (an input
  edge). The deck uses trtol 1000 unless AVDD < 3.15 V, where it uses trtol 100 for the
  slow corner (its comments, and Design failures, F3); both failing cases have AVDD >= 3.3 V
  and so ran at trtol 1000. A scratch copy of the deck with trtol 100 at every AVDD (one
  changed line, run through a scratch configuration outside the project) ran through at both: e DNL 0.155,
  INL 0.126 LSB (378 s); f DNL 0.260, INL 0.193 LSB (435 s). So the circuit meets the rows
  there and the stop is the solver setting; the bench's own run is a failed run until the
  bench changes.
  Mended: benches/dnl.sp takes trtol from the variable dnl_trtol where a configuration sets
  it, and signoff/crossings.toml sets it to 100 for every case (the locked corners keep their
  rule, which CI's runs at typ, slow and fast pass). Rerun at commit cce2754 with that change
  (the drawn ladder_core's extraction, its fingers joined, and the 237-cycle self-test):
  `signoff sim signoff/crossings.toml dnl --corner ss_res_bcs,ff_cold_3v6 --samples 0 -j 2`:
  e DNL 0.155, INL 0.126 LSB; f DNL 0.260, INL 0.193 LSB, both met (rows dnl_typ, typ_inl),
  both stopping nowhere.
- st_threshold at f (ff_cold_3v6) stopped with 'timestep too small' at 18.6003 us, 0.3 ns
  into a falling edge of STB (the comparator's latch releasing); ngspice names node
  xdut.xlad.x7. A scratch copy with trtol 7 (from 20) and a 100 ns largest step (from
  500 ns) stopped at the same instant. Not found yet; st_comp_blk, which strobes the same
  comparator at f, ran through (it has its own solver options: no KLU, abstol 1e-13,
  gmin 1e-15).
  Rerun at commit 2cb2874 (the bench with its offset staircase, the drawn ladder's extraction):
  `signoff sim signoff/crossings.toml st_threshold --corner ff_cold_3v6 --samples 0` stopped
  with 'timestep too small' at 1.4003 us, 0.3 ns into bit 7's first STB falling edge (ngspice
  names node vref). Three scratch copies of the deck, run the same way through a scratch
  configuration outside the project, stopped at the same instant: without KLU; with abstol
  1e-13 and gmin 1e-15 (st_comp_blk's); with gear of order 2; with trtol 1 (which mended the
  startup bench, docs/failures.md F26). Cause not found; open in
  signoff/pending (crossing_f_st_threshold), with docs/failures.md F25. The comparator does work
  there in the whole self-test loop: `signoff sim signoff/crossings.toml selftest --corner
  ff_cold_3v6 --samples 0`, the unfaulted part (the fault cases were not run), ran through with
  clean_flags 0, cycles 237, TB no lower than 2.33 V and a worst residue of 0.010 LSB.

### Close to a limit

- startup at c (ss_hot_3v0): 18.78 us against 20 us, the least margin of the crossings
  (slow 15.79 us).
- dnl runs at a, b and c take 321 s, 427 s and 373 s with three runs sharing the machine, above the
  architecture's run budget of 3 min a dnl run (that budget is for CI's corners; these cases
  are not in CI).

## vi_conv's loop on its extraction

The benches above measured vi_conv's loop by formulas that overstated it (docs/failures.md F63).
Rerun at commit 6b34c03 (vi_conv's mended compensation), by Middlebrook's double injection
(benches/loopgain.py), with signoff/vi_conv_crossings.toml, which is signoff/crossings.toml with
vi_conv's drawn layout, so vi_conv's extraction stands in for its schematic:

    signoff sim signoff/vi_conv_crossings.toml vi_conv_blk --corner ff_hot_3v0,ss_hot_3v0,ff_res_wcs,ss_res_bcs,ff_cold_3v6 --samples 0 -j 3
    signoff sim signoff/vi_conv_crossings.toml stability --corner typ,slow,fast,ff_cold_3v6 --samples 0 -j 2

The locked corners' vi_conv_blk figures are `signoff run signoff/vi_conv.toml` at the same commit.
Phase margin (deg) / gain margin (dB) / crossover (MHz):

| bench | typ | slow | fast | b ff_hot_3v0 | c ss_hot_3v0 | d ff_res_wcs | e ss_res_bcs | f ff_cold_3v6 |
|---|---|---|---|---|---|---|---|---|
| vi_conv_blk (vi_conv alone) | 81.6 / 15.3 / 3.54 | 90.6 / 13.2 / 3.91 | 71.8 / 17.6 / 3.28 | 71.8 / 17.7 / 3.27 | 78.5 / 17.8 / 2.39 | 86.7 / 14.5 / 3.27 | 76.2 / 16.2 / 3.91 | 83.1 / 13.1 / 5.18 |
| stability, vi_conv's loop in the macro | 81.4 / 15.4 / 3.54 | 90.4 / 13.2 / 3.91 | 71.7 / 17.7 / 3.28 | - | - | - | - | 82.8 / 13.1 / 5.17 |
| stability, cas_bias's VSWH loop in the macro | 72.4 / 40.5 / 4.36 | 72.7 / 39.9 / 4.58 | 72.9 / 41.6 / 3.85 | - | - | - | - | 71.0 / 40.9 / 5.35 |

Before the mending, the same vi_conv_blk bench on the drawn vi_conv read 65.2 / 5.4, 51.9 / 3.6
and 62.7 / 7.4 at typ, slow and fast (commit 1197362), and scratch copies of its extraction 48.5 /
3.5 at f. vi_conv_blk's iref_ripple_pct on the extraction, 0.171..0.203 % for 100 mV p-p at
1 MHz at the crossings (0.170..0.210 % at the locked corners), did not move with the mending (it
was 0.170..0.210 % before); the block bench's reference-string stand-in has no ladder gate line
and so none of its pole, which the architecture's budget counts. The macro with vi_conv's
extraction at slow (`signoff sim signoff/vi_conv_crossings.toml psrr --corner slow --samples 0`,
same commit) gives psrr_avdd 0.2285 mV (at most 2 mV; 0.088 mV with vi_conv's schematic).
The slower loop moved the start-up and the wake-up a little (schematic vi_conv, as in CI;
`signoff run signoff/blom_ladder.toml` and `signoff sim signoff/crossings.toml startup --corner
ss_hot_3v0 --samples 0` at commit 6b34c03, against the CI run of commit 792fbee and the same
crossing run at commit c5beb03): startup at slow 15.788 to 15.92 us, at c 18.807 to 18.928 us
(the least margin, against 20 us); wake at slow 10.644 to 10.986 us.
