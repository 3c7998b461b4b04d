blom-ladder sw_drv_blk: one switch driver alone into the MSB leg's switches
* signoff puts the corner's model sections, .temp, vdd, dvdd and the seed in front of this deck.
*
* The driver (drawn once, with the MSB leg's output stage) drives the four switches of the MSB
* leg as ladder_core draws them (sg13_hv_nmos 64u/0.45u, 8 fingers), their common node X sunk by
* the leg's 128 uA, OUTP and OUTN held 0.26 V under AVDD (2 kOhm at the leg's current), and each
* gate line's 10 fF (50 um of route; spice/wire_loads.spice). VSWH: VCAS + 0.4 V from a replica of
* cas_bias's VCAS branch, as in benches/ladder_core_blk.sp. D through a kit buffer on DVDD (real
* edges): up at 20 ns, down at 70 ns. EN on (ENA at AVDD, ENAB at AVSS), TA and TB low.
*
* Figures: for each D edge, the gates' crossing (the time and level where rising and falling
* GP and GN meet) and its delay from D's 50 % point; cross_frac_min is the lower crossing over
* VSWH, delay_ns_max the later delay. The settled gate levels are checked first: the figures
* are printed only where GN and GP sit at VSWH and AVSS before each edge and after it, the six
* departures summed within 2 % of VSWH.

xdut AVDD 0 DVDD 0 AVDD 0 VSWH D 0 0 GP GN GA GB sw_drv

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
* VSWH (cas_bias's replica, MB on MR, fed its 8 uA; VSWH = VCAS + 0.4 V)
ivcas AVDD VCAS 8u
xmbr VCAS VCAS VR 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
xmrr VR VR 0 0 sg13_hv_nmos w=9u l=9.2u ng=1 m=1
bswh VSWH 0 V = V(VCAS) + 0.4

* D through a kit buffer on DVDD
vdl dl 0 pwl(0 0 20n 0 20.1n 1 70n 1 70.1n 0)
bdi di 0 v = v(dl)*v(DVDD)
xbd D di DVDD 0 sg13g2_buf_1

* the MSB leg's switches (ladder_core's MP7, MN7, MA7, MB7), its current and held drains
xsp OUTP GP X 0 sg13_hv_nmos w=64u l=0.45u ng=8 m=1
xsn OUTN GN X 0 sg13_hv_nmos w=64u l=0.45u ng=8 m=1
xsa TA GA X 0 sg13_hv_nmos w=64u l=0.45u ng=8 m=1
xsb TB GB X 0 sg13_hv_nmos w=64u l=0.45u ng=8 m=1
ileg X 0 128u
vop OUTP 0 {vdd - 0.26}
von OUTN 0 {vdd - 0.26}
vta TA 0 1.0
vtb TB 0 1.0
cgp GP 0 10f
cgn GN 0 10f

.option method=gear reltol=1e-4

.control
save v(D) v(GP) v(GN) v(VSWH) v(DVDD)
tran 5p 120n 0 20p
meas tran vswh find v(VSWH) at=19n
meas tran vdd_d find v(DVDD) at=19n
* settled levels: before the up edge, after it (before the down edge) and at the end
meas tran gn_0 find v(GN) at=19n
meas tran gp_0 find v(GP) at=19n
meas tran gn_1 find v(GN) at=69n
meas tran gp_1 find v(GP) at=69n
meas tran gn_2 find v(GN) at=119n
meas tran gp_2 find v(GP) at=119n
let dev = abs(gn_0) + abs(gp_0 - vswh) + abs(gn_1 - vswh) + abs(gp_1) + abs(gn_2) + abs(gp_2 - vswh)
if dev > 0.02*vswh
  echo "error: sw_drv's gates do not settle (GN $&gn_0 $&gn_1 $&gn_2, GP $&gp_0 $&gp_1 $&gp_2, VSWH $&vswh)"
  quit 1
end
let dhalf = vdd_d/2
meas tran td_up when v(D)=dhalf rise=1
meas tran td_dn when v(D)=dhalf fall=1
let gdiff = v(GN) - v(GP)
meas tran tx_up when gdiff=0 cross=1 from=20n to=69n
meas tran tx_dn when gdiff=0 cross=1 from=70n to=119n
meas tran vx_up find v(GN) at=tx_up
meas tran vx_dn find v(GN) at=tx_dn
let delay_up_ns = (tx_up - td_up)*1e9
let delay_dn_ns = (tx_dn - td_dn)*1e9
let cross_up_frac = vx_up/vswh
let cross_dn_frac = vx_dn/vswh
let cross_frac_min = cross_up_frac
if cross_dn_frac < cross_frac_min
  let cross_frac_min = cross_dn_frac
end
let delay_ns_max = delay_up_ns
if delay_dn_ns > delay_ns_max
  let delay_ns_max = delay_dn_ns
end
echo "vswh_v = $&vswh"
echo "delay_up_ns = $&delay_up_ns"
echo "delay_dn_ns = $&delay_dn_ns"
echo "cross_up_frac = $&cross_up_frac"
echo "cross_dn_frac = $&cross_dn_frac"
echo "cross_frac_min = $&cross_frac_min"
echo "delay_ns_max = $&delay_ns_max"
.endc
.end
