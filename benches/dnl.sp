blom-ladder dnl bench: Vp - Vn at all 256 codes, INL and DNL by benches/linearity.py
* The whole macro (benches/macro_tb.spice), self-test idle. One transient holds each code for
* 100 ns (25.6 us in all); the codes run in Gray order, code g(n) = n xor (n >> 1) from
* n * 100 ns, so one input changes at each step. The operating point at t = 0 (code 0)
* starts the run; every later code settles from the one before it (F3 in docs/failures.md:
* an operating point of the macro needs ngspice's gmin stepping, about 4 s a code).
* linearity.py samples each code 2 ns before the next step. Time steps: at most 10 ns, and
* (typ and fast) trtol=1000, so the step follows Newton's convergence and not the truncation-
* error estimate at each edge (23 points a code instead of 104); the sampled values agree
* within 5 uV (0.001 LSB) with a run at the default trtol and a 5 ns step (typ, codes 0..10).
* A 20 ns step stopped with 'timestep too small' at an input edge (F3). KLU factors the
* matrix (with internal nodes, about 5,000) in a thirtieth of Sparse's time; rshunt (a
* conductance from every node to ground) keeps KLU's pivots from a node that an off device
* leaves without a conductance (F3). At 1e12 (1 pS), 3 of 30 mismatch samples on the third
* drawn ladder stopped with 'timestep too small' at an input edge at trtol 300 and 1000 and
* with itl4 100; at 1e11 (10 pS, 36 pA at most) they run through in the same time, and
* their figures lie 0.0003..0.0004 LSB above those of runs at 1e12 and trtol 100 (F42).
* benches/edge_steps.spice adds five breakpoints in every code's first 3 ns, where the input
* ramp runs and the drivers switch (F59): without them 5 of 10 mismatch samples at slow and 1 of
* 10 at fast stopped with 'timestep too small'; with them none of 10 at slow and none of 10 at
* fast (scratch decks of those samples), at about 30 % more time.
.include benches/macro_tb.spice
.include benches/st_idle.spice
.include benches/edge_steps.spice
vavdd AVDD 0 {vdd}
vdvss DVSS 0 0
vdvdd DVDD DVSS {dvdd}
* EN high: the macro on
ven iEN DVSS {dvdd}
vref VREFS 0 0.6
.param tcode=100n
* Gray bit j (j < 7) is high for n in [2^j, 3 2^j) modulo 2^(j+2); bit 7 for n in [128, 256)
vg7 g7 0 pulse(0 1 {128*tcode} 1n 1n {128*tcode-1n} {256*tcode})
vg6 g6 0 pulse(0 1 {64*tcode} 1n 1n {128*tcode-1n} {256*tcode})
vg5 g5 0 pulse(0 1 {32*tcode} 1n 1n {64*tcode-1n} {128*tcode})
vg4 g4 0 pulse(0 1 {16*tcode} 1n 1n {32*tcode-1n} {64*tcode})
vg3 g3 0 pulse(0 1 {8*tcode} 1n 1n {16*tcode-1n} {32*tcode})
vg2 g2 0 pulse(0 1 {4*tcode} 1n 1n {8*tcode-1n} {16*tcode})
vg1 g1 0 pulse(0 1 {2*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vg0 g0 0 pulse(0 1 {1*tcode} 1n 1n {2*tcode-1n} {4*tcode})
* logic levels of DVDD at the buffer inputs
bd7 iD7 0 V = V(g7) * V(DVDD)
bd6 iD6 0 V = V(g6) * V(DVDD)
bd5 iD5 0 V = V(g5) * V(DVDD)
bd4 iD4 0 V = V(g4) * V(DVDD)
bd3 iD3 0 V = V(g3) * V(DVDD)
bd2 iD2 0 V = V(g2) * V(DVDD)
bd1 iD1 0 V = V(g1) * V(DVDD)
bd0 iD0 0 V = V(g0) * V(DVDD)
* At the slow corner (AVDD 3.0 V, ss, -40 C; read from vdd) the truncation-error estimate
* limits the step again (trtol 600): with trtol 1000, 7 of 10 mismatch samples there stopped
* with 'timestep too small' at an input edge; with trtol 100 or 7 none did, and the figures
* of the two agree within 0.0003 LSB (F3). On the drawn ladder, trtol 300 ran all ten samples
* through in 3.4..4.3 min against 6.4..7.5 min at trtol 100, with figures within 0.0002 LSB
* of those (F27). trtol 600 (`signoff sim signoff/blom_ladder.toml dnl --corner slow`) ran the
* ten samples and the nominal run through in 14 % less time than 300, each sample's figures
* equal to 0.0001 LSB to those at 300 in the CI run of commit 756b739.
* The crossings outside the locked corners stopped the same way at ss 3.3 V 27 C and at ff
* 3.6 V -40 C (docs/corners.md): their configuration (signoff/crossings.toml) sets the
* variable dnl_trtol, which takes the place of the rule above.
* Newton's tolerance: reltol 1e-3 (ngspice's default) where trtol stays 1000 (typ and fast)
* takes 17 % fewer iterations than 1e-4, and the sampled values lie within 0.0001 LSB (typ,
* codes 0..31); the ten typ samples gave figures within 0.001 LSB of those at 1e-4 in the CI
* run of commit e18ca73, and the ten fast ones within 0.001 LSB of scratch runs at 1e-4 (`signoff
* sim signoff/blom_ladder.toml dnl --corner fast`) but for sample 8's DNL, 0.1098 against 0.1076
* LSB. Where the truncation-error estimate limits the step (slow, dnl_trtol), its tolerance
* scales with reltol:
* at 1e-3, 2 of 10 slow samples stopped with 'timestep too small', so those runs keep 1e-4.
.csparam vdd_run = {vdd}
.options method=gear reltol=1e-3 trtol=1000 klu rshunt=1e11
.control
if vdd_run < 3.15
  option trtol=600 reltol=1e-4
  echo "slow corner: trtol 600, reltol 1e-4"
end
if $?dnl_trtol
  option trtol=$dnl_trtol reltol=1e-4
  echo "trtol $dnl_trtol (the configuration's dnl_trtol), reltol 1e-4"
end
save v(OUTP) v(OUTN)
tran 10n 25.6u
let vd = v(OUTP) - v(OUTN)
wrdata dnl_wave.txt vd
.endc
.end
