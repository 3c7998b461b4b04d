* st_comp_blk: block bench of st_comp, the self-test current comparator.
* signoff puts the corner's model sections, .temp, vdd, dvdd and the seed in front of this deck.
*
* Ladder: ideal current sinks on TA and TB (behavioural, with a soft compliance
* below about 0.1 V so that a sink cannot pull its node negative) and 0.5 pF on
* each node for the ladder's test-switch drains (an estimate until the ladder is drawn).
* ITH: ideal 4 uA sourced into st_comp (vi_conv's output).
* THS and STB: sg13g2_buf_1 on DVDD (real edges). CMP: 1 pF to ground (pin and sequencer).
*
* Trip points: binary search (11 steps, 3 uA span, 1.5 nA resolution) on the added
* difference current; each step is an operating point at the search currents with STB
* low (latch held in reset), then a 200 ns transient that strobes at 100 ns and reads
* CMP 50 ns after STB's edge. The difference is added on the TB side for the high trip
* and on the TA side for the low trip (design review DR2), never a negative current.
* The end points of each search (0 and 3 uA) are checked first; a search whose end
* points do not bracket a trip prints no figure.
* Second slot (design review DR13): the low trip is searched again at 1 and 128 uA with the
* sequencer's timing after THS flips: the operating point holds THS = 1, THS's buffer
* input falls at 50 ns and STB's rises the sequencer's second slot later (slot2 in
* rtl/st_seq.sv: 10 cycles at bit 0, 1 uA; 4 cycles at bit 7, 128 uA); CMP is read 50 ns after.
* low_seq_lsb_* against low_lsb_* is what the flip leaves unsettled at the strobe.
* Settling: both currents step from 0 to I at 20 ns (THS = 1, I_A = I_B = I); the
* error in LSB is the TA-TB voltage difference less its final (operating-point) value,
* divided by the measured transresistance d(V_TA - V_TB)/dI_B at that current.

.param iref_a=1e-6 iref_b=1e-6 idiff_a=0 idiff_b=0

xc AVDD 0 DVDD 0 TA TB ITH THS STB CMP st_comp

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* ITH: 4 uA sourced into st_comp
ith 0 ITH dc 4u

* ladder sinks: current = level * (1 - off) * compliance(node)
vca ca 0 dc 1u
vcb cb 0 dc 1u
vda da 0 dc 0
vdb db 0 dc 0
voff off 0 pulse(0 0 1n 1n 1n 1 2)
bta TA 0 i = (v(ca)+v(da))*(1-v(off))*(1-exp(-max(v(TA),0)/0.03))
btb TB 0 i = (v(cb)+v(db))*(1-v(off))*(1-exp(-max(v(TB),0)/0.03))
cta TA 0 0.5p
ctb TB 0 0.5p

* logic inputs through kit standard cells on DVDD
* THS level: vsel (dc) plus vselp (a step for the second-slot searches, else 0)
vsel sel0 0 dc 0
vselp sel sel0 pwl(0 0 1 0)
bthsi thsi 0 v = v(sel)*v(DVDD)
vstbl stbl 0 pwl(0 0 100n 0 100.1n 1)
bstbi stbi 0 v = v(stbl)*v(DVDD)
xbt THS thsi DVDD 0 sg13g2_buf_1
xbs STB stbi DVDD 0 sg13g2_buf_1
ccmp CMP 0 1p

.option method=gear reltol=1e-4 abstol=1e-13 gmin=1e-15

.control
set num_threads=1
save v(TA) v(TB) v(CMP) v(STB) v(DVDD) i(vavdd)
let dvdd_v = 0
let ok = 1

* ---------------- trip-point searches ----------------
* cases: 0 = high trip at 1 uA, 1 = low at 1 uA, 2 = high at 128 uA, 3 = low at 128 uA,
* 4 = low at 1 uA and 5 = low at 128 uA with the second slot's timing
let trips = vector(6)
let valid = vector(6) * 0
* st_comp's own configuration (signoff/st_comp.toml) judges the four static trips alone and
* sets st_comp_trips_only: the second-slot searches, headroom, AVDD current and settling
* (three quarters of the run's time) are then not run, and their figures not printed.
let ncase = 6
if $?st_comp_trips_only
  let ncase = 4
end
let icase = 0
while icase < ncase
  let ibase = 128e-6
  if icase < 2
    let ibase = 1e-6
  end
  if icase = 4
    let ibase = 1e-6
  end
  let ishigh = 1
  if icase = 1
    let ishigh = 0
  end
  if icase >= 3
    let ishigh = 0
  end
  let tend = 200e-9
  let tlow = 95e-9
  let tread = 150.1e-9
  alter vca dc = ibase
  alter vcb dc = ibase
  alter vsel dc = ishigh
  if icase = 4
    alter vsel dc = 1
    alter @vselp[pwl] = [ 0 0 50n 0 50.1n -1 1 -1 ]
    alter @vstbl[pwl] = [ 0 0 1050n 0 1050.1n 1 ]
    let tend = 1150e-9
    let tlow = 1045e-9
    let tread = 1100.1e-9
  end
  if icase = 5
    alter vsel dc = 1
    alter @vselp[pwl] = [ 0 0 50n 0 50.1n -1 1 -1 ]
    alter @vstbl[pwl] = [ 0 0 450n 0 450.1n 1 ]
    let tend = 550e-9
    let tlow = 445e-9
    let tread = 500.1e-9
  end
  let lo = 0
  let hi = 3e-6
  let bad = 0
  let step = -2
  while step < 11
    if step = -2
      let d = lo
    else
      if step = -1
        let d = hi
      else
        let d = (lo + hi) / 2
      end
    end
    if ishigh = 1
      alter vdb dc = d
      alter vda dc = 0
    else
      alter vda dc = d
      alter vdb dc = 0
    end
    tran 0.5n $&tend
    meas tran cmp_low find v(CMP) at=$&tlow
    meas tran cmp_hi find v(CMP) at=$&tread
    meas tran dvm find v(DVDD) at=50n
    let cl = cmp_low / dvm
    let ch = cmp_hi / dvm
    set clv = "$&cl"
    set chv = "$&ch"
    destroy
    setplot const
    let c = 0
    if $chv > 0.5
      let c = 1
    end
    if $clv > 0.2
      let bad = 1
    end
    if step = -2
      if c = 1
        let bad = 1
      end
    end
    if step = -1
      if c = 0
        let bad = 1
      end
    end
    if step >= 0
      if c = 1
        let hi = d
      else
        let lo = d
      end
    end
    let step = step + 1
  end
  let trips[icase] = (lo + hi) / 2 * 1e6
  if bad = 0
    let valid[icase] = 1
  end
  alter @vselp[pwl] = [ 0 0 1 0 ]
  alter @vstbl[pwl] = [ 0 0 100n 0 100.1n 1 ]
  let icase = icase + 1
end
alter vda dc = 0
alter vdb dc = 0

let vmin_a = 10
let vmin_b = 10
let settle = vector(2)
let svalid = vector(2) * 0
let iavdd = 0
let ivalid = 0
if $?st_comp_trips_only
  echo "st_comp_trips_only: the four static trips alone"
else
* ---------------- headroom at 128 uA (operating points, both THS states) ----------------
alter vca dc = 128e-6
alter vcb dc = 128e-6
let ths = 0
while ths < 2
  alter vsel dc = ths
  op
  set vav = "$&v(TA)"
  set vbv = "$&v(TB)"
  destroy
  setplot const
  if $vav < vmin_a
    let vmin_a = $vav
  end
  if $vbv < vmin_b
    let vmin_b = $vbv
  end
  let ths = ths + 1
end

* ---------------- AVDD current at 128 uA, THS = 0, one strobe, from a transient ----------------
alter vsel dc = 0
tran 0.5n 200n
meas tran iav avg i(vavdd) from=20n to=200n
let iown = -iav - 256e-6
set iownv = "$&iown"
destroy
setplot const
let iavdd = $iownv * 1e6
let ivalid = 1

* ---------------- settling after a step of both currents from 0 ----------------
alter vsel dc = 1
let k = 0
while k < 2
  if k = 0
    let ibase = 1e-6
    let tstop = 40e-6
  else
    let ibase = 128e-6
    let tstop = 4e-6
  end
  alter vca dc = ibase
  alter vcb dc = ibase
  alter @voff[pulse] = [ 0 0 1n 1n 1n 1 2 ]
  alter vdb dc = 0.5e-6
  op
  set vd1 = "$&v(TA)" 
  set vd1b = "$&v(TB)"
  destroy
  setplot const
  alter vdb dc = 0
  op
  set vd0 = "$&v(TA)"
  set vd0b = "$&v(TB)"
  destroy
  setplot const
  let vdf = $vd0 - $vd0b
  let rt = ($vd1 - $vd1b - vdf) / 0.5e-6
  set vdfv = "$&vdf"
  set rtv = "$&rt"
  alter @voff[pulse] = [ 1 0 20n 5n 5n 1 2 ]
  let tmx = tstop / 4000
  set tmxv = "$&tmx"
  set tstv = "$&tstop"
  tran $tmxv $tstv 0 $tmxv
  let err = abs(v(TA) - v(TB) - $vdfv) / $rtv * 1e6
  let errend = err[length(err) - 1]
  meas tran tset when err=0.05 cross=LAST
  let ts = (tset - 20e-9) * 1e9
  set tsv = "$&ts"
  set eev = "$&errend"
  destroy
  setplot const
  let settle[k] = $tsv
  if $eev < 0.05
    if $rtv > 0
      let svalid[k] = 1
    end
  end
  echo settle case $&k transresistance $rtv final err $eev
  let k = k + 1
end
alter @voff[pulse] = [ 0 0 1n 1n 1n 1 2 ]
end

echo trips $&trips valid $&valid
* ---------------- figures (only measured ones are printed, but for trip_lsb's -1) ----------------
* trip_lsb repeats each of the four static trips (high and low at 1 and 128 uA) under one
* name, so that one row judges every one of them; a search whose end points do not bracket
* a trip prints trip_lsb = -1, outside any window, so that the row fails.
if valid[0] = 1
  let fig = trips[0]
  echo "high_lsb_1 = $&fig"
  echo "trip_lsb = $&fig"
else
  echo "trip_lsb = -1"
end
if valid[1] = 1
  let fig = trips[1]
  echo "low_lsb_1 = $&fig"
  echo "trip_lsb = $&fig"
else
  echo "trip_lsb = -1"
end
if valid[2] = 1
  let fig = trips[2]
  echo "high_lsb_128 = $&fig"
  echo "trip_lsb = $&fig"
else
  echo "trip_lsb = -1"
end
if valid[3] = 1
  let fig = trips[3]
  echo "low_lsb_128 = $&fig"
  echo "trip_lsb = $&fig"
else
  echo "trip_lsb = -1"
end
if valid[4] = 1
  let fig = trips[4]
  echo "low_seq_lsb_1 = $&fig"
end
if valid[5] = 1
  let fig = trips[5]
  echo "low_seq_lsb_128 = $&fig"
end
if vmin_a < 10
  echo "ta_min_v = $&vmin_a"
end
if vmin_b < 10
  echo "tb_min_v = $&vmin_b"
end
if ivalid = 1
  echo "iavdd_ua = $&iavdd"
end
if svalid[0] = 1
  let fig = settle[0]
  echo "settle_ns_1 = $&fig"
end
if svalid[1] = 1
  let fig = settle[1]
  echo "settle_ns_128 = $&fig"
end
.endc
.end
