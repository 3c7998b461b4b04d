blom-ladder psrr bench: code 255, 100 mV p-p ripple on AVDD (1 MHz), then on DVDD (10 MHz)
* The whole macro as a chip drives it (benches/macro_tb.spice), self-test idle, code 255
* (every code input high through the sg13g2 buffers). Two transients, each from its own
* operating point, the ripple starting at t = 0 (sine phase 0):
*   1. AVDD = vdd + 50 mV sin(1 MHz): Vp - Vn peak to peak over 2..5 us (three periods,
*      after 2 us for the gate node VG and the bias loops to settle), 10 ns steps at most
*      (100 a period);
*   2. DVDD = dvdd + 50 mV sin(10 MHz): Vp - Vn peak to peak over 1.0..1.5 us (five
*      periods), 2 ns steps at most (50 a period).
* Prints avdd_pp_mv and dvdd_pp_mv (rows psrr_avdd and psrr_dvdd); for reading, the ripple
* each run put on its supply (avdd_ripple_pp_mv, dvdd_ripple_pp_mv, 100 mV) and VSWH and VCAS
* peak to peak in the AVDD run. `make psrr` prints the two rows' figures in LSB (4 mV).
.include benches/macro_tb.spice
.include benches/st_idle.spice
vavdd AVDD avdd_r {vdd}
vripa avdd_r 0 dc 0 sin(0 0.05 1meg 0 0 0)
vdvdd DVDD dvdd_r {dvdd}
vripd dvdd_r 0 dc 0 sin(0 0 10meg 0 0 0)
vref VREFS 0 0.6
* code 255: every code input at DVDD
bd7 iD7 0 V = V(DVDD)
bd6 iD6 0 V = V(DVDD)
bd5 iD5 0 V = V(DVDD)
bd4 iD4 0 V = V(DVDD)
bd3 iD3 0 V = V(DVDD)
bd2 iD2 0 V = V(DVDD)
bd1 iD1 0 V = V(DVDD)
bd0 iD0 0 V = V(DVDD)
* KLU with rshunt=1e12 (1 pS from each node to ground): docs/failures.md, F3
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(OUTP) v(OUTN) v(xdut.VSWH) v(xdut.VCAS) v(AVDD) v(DVDD)
* 1. AVDD ripple
tran 10n 5u
let vd = v(OUTP) - v(OUTN)
meas tran a_hi max vd from=2u to=5u
meas tran a_lo min vd from=2u to=5u
meas tran s_hi max v(xdut.VSWH) from=2u to=5u
meas tran s_lo min v(xdut.VSWH) from=2u to=5u
meas tran c_hi max v(xdut.VCAS) from=2u to=5u
meas tran c_lo min v(xdut.VCAS) from=2u to=5u
meas tran r_hi max v(AVDD) from=2u to=5u
meas tran r_lo min v(AVDD) from=2u to=5u
let avdd_pp_mv = (a_hi - a_lo) * 1000
let avdd_vswh_pp_mv = (s_hi - s_lo) * 1000
let avdd_vcas_pp_mv = (c_hi - c_lo) * 1000
let avdd_ripple_pp_mv = (r_hi - r_lo) * 1000
print avdd_ripple_pp_mv avdd_vswh_pp_mv avdd_vcas_pp_mv avdd_pp_mv
* 2. DVDD ripple
alter @vripa[sin] = [ 0 0 1meg 0 0 0 ]
alter @vripd[sin] = [ 0 0.05 10meg 0 0 0 ]
destroy all
tran 2n 1.5u
let vd = v(OUTP) - v(OUTN)
meas tran d_hi max vd from=1u to=1.5u
meas tran d_lo min vd from=1u to=1.5u
meas tran q_hi max v(DVDD) from=1u to=1.5u
meas tran q_lo min v(DVDD) from=1u to=1.5u
let dvdd_pp_mv = (d_hi - d_lo) * 1000
let dvdd_ripple_pp_mv = (q_hi - q_lo) * 1000
print dvdd_ripple_pp_mv dvdd_pp_mv
.endc
.end
