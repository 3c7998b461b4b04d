* vi_conv block bench (blom-ladder).
* AVDD ramps from 0 to {vdd} in 5 us (start-up), is quiet until 60 us, then carries
* 100 mV p-p at 1 MHz (design review, DR6). IREF drives a stand-in for the ladder's
* reference diode: 16 series hv NMOS units (w 288u, l 3.45u, ng 8), all gates at IREF.
* IBIAS and ITH sink into 1.0 V sources. VREF = 0.6 V.
* Prints: iref_ua ibias_ua ith_ua iavdd_ua (means over 55..60 us, the end of the quiet
* part of the transient), iref_ratio_err_pct (IREF against 8 x VREF / Rset, Rset read
* from a replica of its 25 units at the same bias), iref_ripple_pct (IREF p-p over
* 64..70 us as a % of IREF). The op-amp loop, broken between the cell's pins VX (the follower's
* source, the driver) and VXI (the op-amp's inverting input, the load) by the 0 V source vloop,
* by Middlebrook's double injection in two .ac runs: benches/loopgain.py (the post script) prints
* its phase margin pm_deg, its crossover and its gain margin.

.option method=gear reltol=1e-4

* supply: ramp (its dc value {vdd} serves the .ac run), ripple from 60 us, 0 V ammeter
vavdd avdd_b 0 dc {vdd} pwl(0 0 5u {vdd})
vrip avdd_c avdd_b dc 0 sin(0 0.05 1meg 60u)
vmeas AVDD avdd_c 0

vref VREF 0 dc 0.6

* the loop closed through the 0 V break source vloop between the cell's pins VX and VXI;
* iinj drives 1 A AC into VX in the current run (0 otherwise)
xvi AVDD 0 VREF IREF IBIAS ITH AVDD 0 VX VXI vi_conv
vloop VX VXI dc 0 ac 0
iinj 0 VX dc 0 ac 0

* IREF into the reference-diode stand-in, through an ammeter
viref IREF ird 0
xd0 ird ird d1 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd1 d1 ird d2 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd2 d2 ird d3 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd3 d3 ird d4 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd4 d4 ird d5 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd5 d5 ird d6 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd6 d6 ird d7 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd7 d7 ird d8 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd8 d8 ird d9 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd9 d9 ird d10 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd10 d10 ird d11 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd11 d11 ird d12 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd12 d12 ird d13 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd13 d13 ird d14 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd14 d14 ird d15 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xd15 d15 ird 0 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1

vib IBIAS 0 1.0
vith ITH 0 1.0

* replica of Rset (25 units of the project's 6 kOhm rppd unit, as in the cell) at VREF, for its value
.subckt ru5 a b
xr1 a n1 0 rppd w=2e-6 l=46.15e-6 m=1 b=0
xr2 n1 n2 0 rppd w=2e-6 l=46.15e-6 m=1 b=0
xr3 n2 n3 0 rppd w=2e-6 l=46.15e-6 m=1 b=0
xr4 n3 n4 0 rppd w=2e-6 l=46.15e-6 m=1 b=0
xr5 n4 b 0 rppd w=2e-6 l=46.15e-6 m=1 b=0
.ends
vrr rr 0 0.6
xq1 rr q1 ru5
xq2 q1 q2 ru5
xq3 q2 q3 ru5
xq4 q3 q4 ru5
xq5 q4 0 ru5

.control
set filetype=binary
* transient: start-up, quiet, ripple
save i(vmeas) i(viref) i(vib) i(vith) i(vrr) v(vx) v(xvi.vg)
tran 5n 70u 0 5n
meas tran iref_q avg i(viref) from=55u to=60u
meas tran ibias_q avg i(vib) from=55u to=60u
meas tran ith_q avg i(vith) from=55u to=60u
meas tran iavdd_q avg i(vmeas) from=55u to=60u
meas tran irr_q avg i(vrr) from=55u to=60u
meas tran vx_q avg v(vx) from=55u to=60u
meas tran iref_su find i(viref) at=20u
meas tran iref_hi max i(viref) from=64u to=70u
meas tran iref_lo min i(viref) from=64u to=70u
let iref_ua = iref_q*1e6
let ibias_ua = ibias_q*1e6
let ith_ua = ith_q*1e6
let iavdd_ua = -iavdd_q*1e6
* replica current is -i(vrr) at 0.6 V: 8 x VREF / Rset = 8 x (-i(vrr))
let iref_ratio_err_pct = 100*(iref_q/(-8*irr_q) - 1)
let iref_ripple_pct = 100*(iref_hi - iref_lo)/iref_q
echo "vx_v = $&vx_q"
echo "iref_at_20us_ua = $&iref_su"
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "ith_ua = $&ith_ua"
echo "iref_ratio_err_pct = $&iref_ratio_err_pct"
echo "iavdd_ua = $&iavdd_ua"
echo "iref_ripple_pct = $&iref_ripple_pct"
* the loop gain: voltage run (1 V AC in vloop, VX = VXI + 1), then current run (1 A AC into
* VX; i(vloop) flows from VX into VXI), at the supply's dc value
destroy all
save v(vx) v(vxi) i(vloop)
alter @vloop[acmag] = 1
ac dec 50 1k 1g
wrdata loop_vi_v.txt v(vx) v(vxi)
alter @vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
wrdata loop_vi_i.txt i(vloop)
.endc
.end
