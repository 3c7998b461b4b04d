blom-ladder selftest bench: st_seq in the loop with the whole macro (d_cosim, Icarus), figures by benches/selftest.py
* The sequencer (rtl/st_seq.sv, compiled by `make rtl` into $ROOT/build/rtl/st_seq.vvp) runs in
* Icarus through spice/st_seq_cosim.spice; its outputs TA7..TA0 TB7..TB0 TT THS STB reach the
* macro through the sg13g2_buf_1 buffers of benches/macro_tb.spice, and it reads CMP (1 pF).
* 10 MHz clock, reset, one START edge; the code inputs iD7..iD0 hold 10100101.
* fault_case (default 0, no fault): 3 uA on one leg at its cascode's source node xdut.xlad.Y<j>;
* 3 uA into the node makes the leg 3 LSB low, 3 uA out of it 3 LSB high.
*   1: MSB leg 3 LSB low; 2: bit 3 leg 3 LSB high; 3: bit 0 leg 3 LSB high.
* One analysis only: Icarus runs once in an ngspice process, so a second analysis would find
* the co-simulation gone. The transient starts from its own operating point, taken with the
* sequencer's outputs low (reset), STB low: st_comp's latch is then held in its precharge
* state, so it starts defined without a nodeset.
.param fault_case=0
* wake (default 0): 1 starts the run in power-down, EN low until 1 us, and moves START and
* everything after it 22 us later (210 cycles after EN's rise, past the sequencer's 200-cycle
* wake-up count): the self-test on a part just woken up (design review DR19).
.param wake=0
.param shift={wake == 1 ? 22u : 0}
.include benches/macro_tb.spice
.include benches/st_drive.spice
.include spice/st_seq_cosim.spice
vavdd AVDD 0 {vdd}
vdvss DVSS 0 0
vdvdd DVDD DVSS {dvdd}
* EN high: the macro on (with wake = 1, low until 1 us); the sequencer reads the same EN (the
* macro's pin, node EN)
ven iEN DVSS pwl(0 {wake == 1 ? 0 : dvdd} 1u {wake == 1 ? 0 : dvdd} 1.001u {dvdd})
vref VREFS 0 0.6

* the code: 10100101
vd7 iD7 0 {dvdd}
vd6 iD6 0 0
vd5 iD5 0 {dvdd}
vd4 iD4 0 0
vd3 iD3 0 0
vd2 iD2 0 {dvdd}
vd1 iD1 0 0
vd0 iD0 0 {dvdd}

* clock: a 10 MHz sine about half DVDD, rising through it at 25 ns + k 100 ns. A sine sets no
* breakpoints (a pulse's edges force short steps at every edge); the sequencer sees each edge at
* the first time point past the crossing, within the 20 ns largest step. Against a 10 ns step,
* 20 ns takes 25..32 % fewer time points; in the 15 runs at typ, slow and fast the flags and
* cycles were the same, the lowest TB within 4 mV and residue_lsb within 0.0009 LSB (the CI run
* of commit 756b739 against `signoff sim signoff/blom_ladder.toml selftest --corner C`). (A
* digital XSPICE d_osc clock with a 50 ns largest step took half the time points at typ, its
* residues within 0.04 LSB of these, but at slow Icarus stopped on a time reversal: an analog
* step was taken back after the co-simulation had moved on.)
vclk CLK 0 sin({dvdd/2} {dvdd/2} 10MEG 0 0 -90)
* reset released at 131 ns; START high from 262 ns to 663 ns (asynchronous to the clock, 37 ns
* after an edge as in the RTL bench: the edge at 325 ns samples it first)
vrst RSTN 0 pwl(0 0 130n 0 131n {dvdd})
vst START 0 pwl(0 0 {shift+262n} 0 {shift+263n} {dvdd} {shift+662n} {dvdd} {shift+663n} 0)

xseq CLK RSTN START EN CMP
+ sTA7 sTA6 sTA5 sTA4 sTA3 sTA2 sTA1 sTA0 sTB7 sTB6 sTB5 sTB4 sTB3 sTB2 sTB1 sTB0 sTT sTHS iSTB
+ FLAG7 FLAG6 FLAG5 FLAG4 FLAG3 FLAG2 FLAG1 FLAG0 DONE DVDD 0 st_seq_cosim vhi={dvdd}

* Settled references. The sequencer's TA, TB, TT and THS reach the buffer inputs through
* these series sources, 0 V while it runs. From t2, after DONE (t2 is 257 cycles after the
* edge that samples START, 26.05 us), the sequencer is idle (outputs low) and the sources step through
* its 16 compare configurations (bit 7 THS 1, bit 7 THS 0, bit 6 THS 1, ..., bit 0 THS 0),
* holding each for hold_k, STB low; benches/selftest.py takes TA - TB at the end of each hold
* as that compare's settled value.
.param t2={shift+26.1u} hold7=2.5u hold6=1.5u hold5=1.5u hold4=1.5u hold3=2u hold2=2u hold1=3u hold0=3u
.param p0={t2} p1={p0+hold7} p2={p1+hold7} p3={p2+hold6} p4={p3+hold6} p5={p4+hold5} p6={p5+hold5} p7={p6+hold4} p8={p7+hold4}
.param p9={p8+hold3} p10={p9+hold3} p11={p10+hold2} p12={p11+hold2} p13={p12+hold1} p14={p13+hold1} p15={p14+hold0} p16={p15+hold0}
vpta7 iTA7 sTA7 0
vpta6 iTA6 sTA6 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p2} {dvdd} {p2+1n} 0)
vpta5 iTA5 sTA5 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p4} {dvdd} {p4+1n} 0)
vpta4 iTA4 sTA4 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p6} {dvdd} {p6+1n} 0)
vpta3 iTA3 sTA3 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p8} {dvdd} {p8+1n} 0)
vpta2 iTA2 sTA2 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p10} {dvdd} {p10+1n} 0)
vpta1 iTA1 sTA1 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p12} {dvdd} {p12+1n} 0)
vpta0 iTA0 sTA0 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p14} {dvdd} {p14+1n} 0)
vptb7 iTB7 sTB7 pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p2} {dvdd} {p2+1n} 0)
vptb6 iTB6 sTB6 pwl(0 0 {p2} 0 {p2+1n} {dvdd} {p4} {dvdd} {p4+1n} 0)
vptb5 iTB5 sTB5 pwl(0 0 {p4} 0 {p4+1n} {dvdd} {p6} {dvdd} {p6+1n} 0)
vptb4 iTB4 sTB4 pwl(0 0 {p6} 0 {p6+1n} {dvdd} {p8} {dvdd} {p8+1n} 0)
vptb3 iTB3 sTB3 pwl(0 0 {p8} 0 {p8+1n} {dvdd} {p10} {dvdd} {p10+1n} 0)
vptb2 iTB2 sTB2 pwl(0 0 {p10} 0 {p10+1n} {dvdd} {p12} {dvdd} {p12+1n} 0)
vptb1 iTB1 sTB1 pwl(0 0 {p12} 0 {p12+1n} {dvdd} {p14} {dvdd} {p14+1n} 0)
vptb0 iTB0 sTB0 pwl(0 0 {p14} 0 {p14+1n} {dvdd} {p16} {dvdd} {p16+1n} 0)
vptt iTT sTT pwl(0 0 {p0} 0 {p0+1n} {dvdd} {p16} {dvdd} {p16+1n} 0)
vpths iTHS sTHS pwl(0 0
+ {p0} 0 {p0+1n} {dvdd} {p1} {dvdd} {p1+1n} 0
+ {p2} 0 {p2+1n} {dvdd} {p3} {dvdd} {p3+1n} 0
+ {p4} 0 {p4+1n} {dvdd} {p5} {dvdd} {p5+1n} 0
+ {p6} 0 {p6+1n} {dvdd} {p7} {dvdd} {p7+1n} 0
+ {p8} 0 {p8+1n} {dvdd} {p9} {dvdd} {p9+1n} 0
+ {p10} 0 {p10+1n} {dvdd} {p11} {dvdd} {p11+1n} 0
+ {p12} 0 {p12+1n} {dvdd} {p13} {dvdd} {p13+1n} 0
+ {p14} 0 {p14+1n} {dvdd} {p15} {dvdd} {p15+1n} 0)

* the fault current sources (0 A unless their case is chosen)
ifault1 0 xdut.xlad.Y7 dc {fault_case == 1 ? 3e-6 : 0}
ifault2 xdut.xlad.Y3 0 dc {fault_case == 2 ? 3e-6 : 0}
ifault3 xdut.xlad.Y0 0 dc {fault_case == 3 ? 3e-6 : 0}
* fault_case as a node, so that the figures are read for the case that was simulated
vfcase fcase 0 {fault_case}

* reltol 1e-3 and trtol 7: ngspice takes trtol 1 with XSPICE devices unless xtrtol sets it
* (below). Scratch runs at typ, fault_case 2: reltol 1e-4 with trtol 7 gave the same settled
* values to 0.01 mV and residues within 0.04 LSB (the strobes move by up to 10 ns with the sine
* clock), in 10 % more time. Against trtol 1, xtrtol 7 takes a third fewer time points: the
* 15 runs of typ, slow and fast (unfaulted, fault cases 1..3, the wake-up case) raised the
* flags they had raised at trtol 1, in the same 237 cycles; residue_lsb moved by 0.0005 LSB at
* typ and by 0.0011 LSB or less at slow and fast (against the CI run of commit e18ca73, whose
* sw_drv had one more device), ref_drift_lsb by 0.00003; TA - TB at the strobes of fault_case 1
* at typ by 0.2 mV or less. (With the fault cases run to 60 us, fault_case
* 2 at typ once stopped with 'timestep too small' at 26.28 us, in the settled references, as TB
* recovered from its dip at the MSB's configuration; the fault cases now end at 26.2 us.)
* KLU with rshunt=1e12 (1 pS from each node to ground): docs/failures.md, F3
.options method=gear reltol=1e-3 klu rshunt=1e12
.csparam tstop={shift + (fault_case == 0 ? 60.2e-6 : 26.2e-6)}
.control
set xtrtol=7
save v(AVDD) v(DVDD) v(DONE) v(STB) v(THS) v(iTHS) v(iTT) v(CMP) v(xdut.ta) v(xdut.tb) v(fcase)
+ v(FLAG7) v(FLAG6) v(FLAG5) v(FLAG4) v(FLAG3) v(FLAG2) v(FLAG1) v(FLAG0)
* to the end of the settled references (p16 = 60.1 us) on the unfaulted part; a fault case stops
* at 26.2 us, just after t2 (its residues are not the design review's figure, DR4, and the
* settled references were 57 % of its run: the CI run budget). A sequence longer than 256 cycles
* has no DONE before t2, and benches/selftest.py then fails the run. Largest step 20 ns (see
* the clock).
tran 10n $&tstop 0 20n
* one time column, and the vectors' names on the first line
set wr_singlescale
set wr_vecnames
wrdata selftest_wave.txt v(AVDD) v(DVDD) v(DONE) v(STB) v(THS) v(iTHS) v(iTT) v(CMP) v(xdut.ta) v(xdut.tb)
+ v(fcase) v(FLAG7) v(FLAG6) v(FLAG5) v(FLAG4) v(FLAG3) v(FLAG2) v(FLAG1) v(FLAG0)
* the sequencer's clock, START and DONE as it sees them, at their exact event times
eprvcd xseq.d_clk xseq.d_start xseq.d_done > selftest_events.vcd
.endc
.end
