blom-ladder st_threshold bench: each bit's high and low self-test trip point on the whole macro
* signoff puts the corner's model sections, .temp, vdd, dvdd and the seed in front of this deck;
* benches/st_threshold.py (post) turns the waveforms written here into the figures.
*
* The circuit: the whole macro as a chip drives it (benches/macro_tb.spice); every input
* (D, TA, TB, TT, THS, STB) reaches it through its sg13g2_buf_1 on DVDD. The code D is 0,
* so the bits above the one under test are steered to OUTP.
*
* Each bit k = 7..0 is configured as the self-test sequencer does it (TB[k] = 1, TA[j] = 1
* for j < k, TT = 1, THS = 1), at the sequencer's own timing: edges on a 100 ns clock, the
* first strobe slot1(k) cycles after the configuration edge (the sequencer's slot1 table:
* 8 8 10 12 16 24 36 48 cycles for bits 7..0), STB high for one cycle, the second strobe slot2(k)
* cycles after THS falls (the sequencer's slot2 table: 4 5 5 6 7 8 9 10 cycles for bits 7..0).
* Bit 7 has the sequencer's lead-in (design review DR3): TA's side, TT and THS rise 3 cycles
* before bit 7 reaches TB; its first slot counts from TB's edge. A bench current source adds
* the difference current: on TB for the high trip (THS = 1), on TA for the low trip (THS = 0);
* no leg is ever driven negative
* (design review DR2). One transient per corner runs, for each bit:
*   1. configuration edge (bit 7: TB's edge after the lead-in) with d0 = 1.5 uA on TB; the
*      first strobe slot1(k) cycles later;
*   2. the static search of the high trip: THS held at 1, the TB current stepped to 0.5 uA
*      and then to 2.5 uA (a fixed count of two steps), each held slot1(k) cycles;
*   3. the TB current (2.5 uA) replaced by 1.5 uA on TA, held slot1(k) cycles with THS = 1,
*      then THS falls and the second strobe comes slot2(k) cycles later, as in the sequence;
*   4. the static search of the low trip: THS held at 0, the TA current stepped to 0.5 uA and
*      then to 2.5 uA, each held slot1(k) cycles. The two ends lie 1 uA either side of the
*      nominal trip, so that a bit whose ladder currents differ by up to the DNL limit (0.9 LSB)
*      still has its trip inside (1.0 and 2.0 uA missed a typical sample with 0.5 LSB at bit 7).
* After bit 0, once a run: the comparator's own offset Vos (preamp pair and latch), in bit 0's
* high configuration (THS back to 1) with the TB current on a fixed staircase of 18 levels,
* 0.34..0.425 ITH in steps of 0.005 ITH (1.36..1.70 uA by 0.02 uA at ITH = 4 uA), one strobe
* a level every two cycles.
* The first slot (slot1(k) cycles, designed to settle the comparator after a configuration
* edge; design review DR4) is also the hold of every static step. The run is about 113 us;
* the time goes into the 85 logic edges (70..100 time points each), not the holds.
* Solver: gear, reltol 1e-4, trtol 20 (default 7) and a 500 ns largest step: against
* trtol 7 with 100 ns, every figure moved by 0.005 LSB or less (scratch runs at typical)
* and the run needs about two thirds of the time points.
*
* What the figures are (benches/st_threshold.py):
*   V_d = V(TB) - V(TA), the comparator's input, is linear in the added current. The
*   comparator decides at V_d = Vos for both compares (THS selects CMP after the latch):
*   Vos is V_d midway between the staircase's last strobe that read 0 and its first that
*   read 1 (to +-0.01 LSB); a staircase without a single flip gives no figure at all. The two
*   static steps give the slope s (the transresistance, about R/2) and, by interpolation to
*   Vos, the static trip; a search whose two ends (0.5 and 2.5 uA) do not bracket V_d = Vos
*   prints no figure. The trip at the sequence's timing is d0 + (V_d(t_strobe) - Vos)/s for the
*   high trip and d0 - (V_d(t_strobe) - Vos)/s for the low trip (the offset term 2 Vos / R of
*   design review DR8), with V_d read 1 ns before STB's
*   buffer input rises: it carries what has not settled at the strobe (first slot, DR4;
*   second slot after THS flips, DR13). It must lie inside the searched interval.
*   Each strobe checks the comparator itself: CMP 50 ns after STB rises must be 1 exactly
*   when d0 is beyond the trip at timing (unless the two are closer than 0.03 LSB), must hold
*   to the end of STB's cycle, and must be 0 while STB is low; a trip whose strobe disagrees
*   prints no figure.
*   Ladder currents are measured: I_A and I_B are the currents into the ladder's TA and TB
*   pins (the top level's 0 V monitors vmta and vmtb, which read the drawn ladder as well as
*   its schematic; flattened, ngspice names them v.xdut.vmta and v.xdut.vmtb, and drops a
*   save of i(xdut.vmta) without an error), both at the strobe. 1 LSB is the bit-0 leg's
*   current, I_B in bit 0's configuration at its first strobe. high_lsb_bK = (I_B + d_trip - I_A) / LSB and
*   low_lsb_bK = (I_A + d_trip - I_B) / LSB; high_lsb and low_lsb are the bits' figures
*   furthest from 1.5 LSB, printed only when all eight bits have one.
* What the bench assumes:
*   - V_d is linear in the added current over the 2 uA searched (the comparator's input
*     nodes move by R/2 per uA; the mirror and the test switches stay saturated);
*   - the unsettled part of V_d at a strobe does not depend on the added current; it is
*     read at d0 = 1.5 uA, within a few tenths of an LSB of the trip, so the error is that
*     distance times the unsettled fraction;
*   - the comparator's offset measured at bit 0 holds at every bit: the preamp's tail current
*     is fixed (ITH), so its pair's offset does not follow the common mode of TA and TB, and
*     the latch sits behind the preamp; a strobe that disagrees with its trip by more than the
*     0.03 LSB band still loses its figure;
*   - the static steps start one strobe after a configuration or a THS edge and so include
*     the strobe's kick on TA and TB, which settles within the hold.
* The ladder's device names (xma*, xmb*, xmat in ladder_core) are needed for its currents:
* a run whose netlist renames them stops with an error.
.include benches/macro_tb.spice
.include benches/st_drive.spice
vavdd AVDD 0 {vdd}
vdvss DVSS 0 0
vdvdd DVDD DVSS {dvdd}
* EN high: the macro on
ven iEN DVSS {dvdd}
vref VREFS 0 0.6
* the code: 0
vd7 iD7 0 0
vd6 iD6 0 0
vd5 iD5 0 0
vd4 iD4 0 0
vd3 iD3 0 0
vd2 iD2 0 0
vd1 iD1 0 0
vd0 iD0 0 0
* the configuration from one staircase, kk = k during bit k's test (8 before bit 7 starts),
* ramped over 1 ns between steps: TB[j] = (kk = j), TA[j] = (kk > j) and TT while a bit is
* under test, all 0 before (sequencer idle)
vkk kk 0 pwl(0 8 1 8)
bact act 0 v = min(max(8 - v(kk), 0), 1)
* bit 7's TB waits for its lead-in (ten: 0 until TB's edge, then 1)
vten ten 0 pwl(0 0 1 0)
btb7 iTB7 0 v = {dvdd} * max(1 - abs(v(kk) - 7), 0) * v(ten)
btb6 iTB6 0 v = {dvdd} * max(1 - abs(v(kk) - 6), 0)
btb5 iTB5 0 v = {dvdd} * max(1 - abs(v(kk) - 5), 0)
btb4 iTB4 0 v = {dvdd} * max(1 - abs(v(kk) - 4), 0)
btb3 iTB3 0 v = {dvdd} * max(1 - abs(v(kk) - 3), 0)
btb2 iTB2 0 v = {dvdd} * max(1 - abs(v(kk) - 2), 0)
btb1 iTB1 0 v = {dvdd} * max(1 - abs(v(kk) - 1), 0)
btb0 iTB0 0 v = {dvdd} * max(1 - abs(v(kk) - 0), 0)
bta7 iTA7 0 v = 0
bta6 iTA6 0 v = {dvdd} * v(act) * min(max(v(kk) - 6, 0), 1)
bta5 iTA5 0 v = {dvdd} * v(act) * min(max(v(kk) - 5, 0), 1)
bta4 iTA4 0 v = {dvdd} * v(act) * min(max(v(kk) - 4, 0), 1)
bta3 iTA3 0 v = {dvdd} * v(act) * min(max(v(kk) - 3, 0), 1)
bta2 iTA2 0 v = {dvdd} * v(act) * min(max(v(kk) - 2, 0), 1)
bta1 iTA1 0 v = {dvdd} * v(act) * min(max(v(kk) - 1, 0), 1)
bta0 iTA0 0 v = {dvdd} * v(act) * min(max(v(kk) - 0, 0), 1)
btt iTT 0 v = {dvdd} * v(act)
* THS and STB at DVDD levels (0/1 staircases scaled here)
vthsl thsl 0 pwl(0 0 1 0)
vstbl stbl 0 pwl(0 0 1 0)
bths iTHS 0 v = {dvdd} * v(thsl)
bstb iSTB 0 v = {dvdd} * v(stbl)
* the added difference current, sunk from the comparator's input nodes inside the macro
iaddb xdut.TB 0 pwl(0 0 1 0)
iadda xdut.TA 0 pwl(0 0 1 0)
* KLU with rshunt=1e12 (1 pS from each node to ground): docs/failures.md, F3
.options method=gear reltol=1e-4 trtol=20 klu rshunt=1e12
.control
* ---- the threshold reference ITH at the operating point (same circuit, same mismatch draw),
* for the offset staircase's levels
op
let ith = i(v.xdut.vmith)
* ---- schedule (all times on the 100 ns clock; inputs ramp over 1 ns, added currents over 20 ns)
let cyc = 100e-9
let rmp = 1e-9
let rinj = 20e-9
let slot = vector(8)
let slot[7] = 8
let slot[6] = 8
let slot[5] = 10
let slot[4] = 12
let slot[3] = 16
let slot[2] = 24
let slot[1] = 36
let slot[0] = 48
let slot2 = vector(8)
let slot2[7] = 4
let slot2[6] = 5
let slot2[5] = 5
let slot2[4] = 6
let slot2[3] = 7
let slot2[2] = 8
let slot2[1] = 9
let slot2[0] = 10
* bit 7's lead-in: TA's side (with TT and THS) this many cycles before TB
let npre = 3
let d0 = 1.5e-6
let dlo = 0.5e-6
let dhi = 2.5e-6
* per bit: configuration edge, strobe 1 rise, static high reads (0.5, 2.5 uA), move to TA,
* THS fall, strobe 2 rise, static low reads (0.5, 2.5 uA)
let tcfg = vector(8)
let ts1 = vector(8)
let thl = vector(8)
let thh = vector(8)
let tsw = vector(8)
let tfl = vector(8)
let ts2 = vector(8)
let tll = vector(8)
let tlh = vector(8)
let pkk = vector(40)
let pths = vector(96)
let pstb = vector(320)
let pib = vector(256)
let pia = vector(160)
let nkk = 2
let nths = 2
let nstb = 2
let nib = 2
let nia = 2
let pkk[0] = 0
let pkk[1] = 8
let pths[0] = 0
let pths[1] = 0
let pstb[0] = 0
let pstb[1] = 0
let pib[0] = 0
let pib[1] = 0
let pia[0] = 0
let pia[1] = 0
let tpre = 2 * cyc
let t = tpre + npre * cyc
let k = 7
while k >= 0
  let w = slot[k] * cyc
  let tcfg[k] = t
  * the edge of TA's side, TT and THS: bit 7's lead-in comes first
  let tside = t
  if k = 7
    let tside = tpre
  end
  let ts1[k] = t + w
  let thl[k] = ts1[k] + cyc + w
  let thh[k] = thl[k] + w
  let tsw[k] = thh[k]
  let tfl[k] = tsw[k] + w
  let ts2[k] = tfl[k] + slot2[k] * cyc
  let tll[k] = ts2[k] + cyc + w
  let tlh[k] = tll[k] + w
  * configuration staircase
  let pkk[nkk] = tside
  let pkk[nkk + 1] = k + 1
  let pkk[nkk + 2] = tside + rmp
  let pkk[nkk + 3] = k
  let nkk = nkk + 4
  * THS: 1 from the configuration edge, 0 from its fall
  let pths[nths] = tside
  let pths[nths + 1] = 0
  let pths[nths + 2] = tside + rmp
  let pths[nths + 3] = 1
  let pths[nths + 4] = tfl[k]
  let pths[nths + 5] = 1
  let pths[nths + 6] = tfl[k] + rmp
  let pths[nths + 7] = 0
  let nths = nths + 8
  * STB: one cycle at ts1 and at ts2
  let j = 0
  while j < 2
    if j = 0
      let tq = ts1[k]
    else
      let tq = ts2[k]
    end
    let pstb[nstb] = tq
    let pstb[nstb + 1] = 0
    let pstb[nstb + 2] = tq + rmp
    let pstb[nstb + 3] = 1
    let pstb[nstb + 4] = tq + cyc
    let pstb[nstb + 5] = 1
    let pstb[nstb + 6] = tq + cyc + rmp
    let pstb[nstb + 7] = 0
    let nstb = nstb + 8
    let j = j + 1
  end
  * TB current: d0 from the configuration edge, dlo after strobe 1, dhi, then 0
  let pib[nib] = tcfg[k]
  let pib[nib + 1] = 0
  let pib[nib + 2] = tcfg[k] + rmp
  let pib[nib + 3] = d0
  let pib[nib + 4] = ts1[k] + cyc
  let pib[nib + 5] = d0
  let pib[nib + 6] = ts1[k] + cyc + rinj
  let pib[nib + 7] = dlo
  let pib[nib + 8] = thl[k]
  let pib[nib + 9] = dlo
  let pib[nib + 10] = thl[k] + rinj
  let pib[nib + 11] = dhi
  let pib[nib + 12] = tsw[k]
  let pib[nib + 13] = dhi
  let pib[nib + 14] = tsw[k] + rinj
  let pib[nib + 15] = 0
  let nib = nib + 16
  * TA current: d0 from the move, dlo after strobe 2, dhi, then 0 at the next configuration
  let pia[nia] = tsw[k]
  let pia[nia + 1] = 0
  let pia[nia + 2] = tsw[k] + rinj
  let pia[nia + 3] = d0
  let pia[nia + 4] = ts2[k] + cyc
  let pia[nia + 5] = d0
  let pia[nia + 6] = ts2[k] + cyc + rinj
  let pia[nia + 7] = dlo
  let pia[nia + 8] = tll[k]
  let pia[nia + 9] = dlo
  let pia[nia + 10] = tll[k] + rinj
  let pia[nia + 11] = dhi
  let pia[nia + 12] = tlh[k]
  let pia[nia + 13] = dhi
  let pia[nia + 14] = tlh[k] + rmp
  let pia[nia + 15] = 0
  let nia = nia + 16
  let t = tlh[k]
  let k = k - 1
end
* ---- the comparator's own offset, in the same transient (the same mismatch draw; a block
* bench would draw other mismatch, design review DR9): bit 0's high configuration again
* (THS back to 1 at tv, the TA current gone), the TB current on a fixed staircase of nvos
* levels from dvs0 up by dvst, one strobe a level, a strobe every two cycles (STB high for one
* cycle, as the sequencer's); each level is set 20 ns after the previous strobe's STB falls.
* The first level is held slot1(0) cycles (bit 0's own first slot) before its strobe, so the
* THS edge has settled and V_d falls monotonically along the staircase.
* The levels are in units of the run's own ITH (read at the operating point before the
* transient, the top level's 0 V monitor vmith): the trip is the 3/8 ITH sink, which follows
* the LSB over the corners (1.39 uA at slow and 1.63 uA at fast in a first cut with levels
* fixed in uA, near the ends of its staircase). Levels 0.34..0.425 ITH (1.36..1.70 uA at
* ITH = 4 uA): bit 0's nominal high trip is 1.52..1.53 uA at typical; its sample spread is the
* sink's ratio (three 2/10 units against eight) and the LSB against ITH (a few hundredths of
* a uA, 1 sigma) plus Vos / (R/2) (about 0.02 uA a sigma), so +-0.17 uA is about 4 sigma of
* that estimate; ten typical mismatch samples of the fixed-uA cut flipped between 1.46 and
* 1.54 uA (Vos -4.4..+2.1 mV, sigma 2.2 mV). Step 0.005 ITH (0.02 LSB): about 2.2 mV of V_d
* a level at typical, so the flip is bracketed to 0.02 LSB (+-0.01 LSB about the midpoint);
* the 18 strobes add 36 logic edges to the 48 of the sequence.
let nvos = 18
let dvs0 = 0.34 * ith
let dvst = 0.005 * ith
let tv = t
let tvs0 = tv + slot[0] * cyc
let tvper = 2 * cyc
let pths[nths] = tv
let pths[nths + 1] = 0
let pths[nths + 2] = tv + rmp
let pths[nths + 3] = 1
let nths = nths + 4
let pib[nib] = tv
let pib[nib + 1] = 0
let pib[nib + 2] = tv + rinj
let pib[nib + 3] = dvs0
let nib = nib + 4
let j = 0
while j < nvos
  let tq = tvs0 + j * tvper
  let pstb[nstb] = tq
  let pstb[nstb + 1] = 0
  let pstb[nstb + 2] = tq + rmp
  let pstb[nstb + 3] = 1
  let pstb[nstb + 4] = tq + cyc
  let pstb[nstb + 5] = 1
  let pstb[nstb + 6] = tq + cyc + rmp
  let pstb[nstb + 7] = 0
  let nstb = nstb + 8
  if j < nvos - 1
    let tn = tq + cyc + rinj
    let pib[nib] = tn
    let pib[nib + 1] = dvs0 + j * dvst
    let pib[nib + 2] = tn + rinj
    let pib[nib + 3] = dvs0 + (j + 1) * dvst
    let nib = nib + 4
  end
  let j = j + 1
end
let t = tvs0 + nvos * tvper
let tstop = t + cyc
* the staircase's THS and TB current hold to the end
let pths[nths] = tstop
let pths[nths + 1] = 1
let nths = nths + 2
let pib[nib] = tstop
let pib[nib + 1] = dvs0 + (nvos - 1) * dvst
let nib = nib + 2
let pkk[nkk] = tstop
let pkk[nkk + 1] = 0
let nkk = nkk + 2
let pstb[nstb] = tstop
let pstb[nstb + 1] = 0
let nstb = nstb + 2
let pia[nia] = tstop
let pia[nia + 1] = 0
let nia = nia + 2
let pkk = pkk[0, nkk - 1]
let pths = pths[0, nths - 1]
let pstb = pstb[0, nstb - 1]
let pib = pib[0, nib - 1]
let pia = pia[0, nia - 1]
alter @vkk[pwl] = pkk
let pten = vector(6)
let pten[0] = 0
let pten[1] = 0
let pten[2] = tcfg[7]
let pten[3] = 0
let pten[4] = tcfg[7] + rmp
let pten[5] = 1
alter @vten[pwl] = pten
alter @vthsl[pwl] = pths
alter @vstbl[pwl] = pstb
alter @iaddb[pwl] = pib
alter @iadda[pwl] = pia
* ---- the schedule, for benches/st_threshold.py (one line a bit in the log)
let k = 7
while k >= 0
  let s1 = slot[k]
  let s2 = slot2[k]
  let e1 = tcfg[k]
  let e2 = ts1[k]
  let e3 = thl[k]
  let e4 = thh[k]
  let e5 = tsw[k]
  let e6 = tfl[k]
  let e7 = ts2[k]
  let e8 = tll[k]
  let e9 = tlh[k]
  echo "st_schedule k=$&k slot1=$&s1 tcfg=$&e1 ts1=$&e2 thl=$&e3 thh=$&e4 tsw=$&e5 tfl=$&e6 ts2=$&e7 tll=$&e8 tlh=$&e9 d0=$&d0 dlo=$&dlo dhi=$&dhi slot2=$&s2 pre=$&npre"
  let k = k - 1
end
echo "st_vos n=$&nvos tv=$&tv ts0=$&tvs0 period=$&tvper dstart=$&dvs0 dstep=$&dvst ith=$&ith"
echo "schedule: $&tstop s of transient"
set wr_singlescale
set wr_vecnames
* ---- the run
save v(xdut.TA) v(xdut.TB) v(CMP) v(STB) v(THS) v(DVDD) i(v.xdut.vmta) i(v.xdut.vmtb)
tran 1n $&tstop 0 500n
let vd = v(xdut.TB) - v(xdut.TA)
* the ladder's own TA and TB currents, from the top level's 0 V monitors (the added currents
* enter on st_comp's side of them)
let ia = i(v.xdut.vmta)
let ib = i(v.xdut.vmtb)
let cmp = v(CMP)
let stb = v(STB)
let ths = v(THS)
let dv = v(DVDD)
wrdata st_threshold_wave.txt vd ia ib cmp stb ths dv
let npts = length(time)
echo "time points: $&npts"
.endc
.end
