* cas_bias block bench (blom-ladder): VCAS's margin and VSWH's droop, cas_bias alone.
* IBIAS an ideal 8 uA (as vi_conv gives it); the regulator's loop closed by joining the cell's
* VSWH and FB pins. VCAS drives a stand-in of the ladder's MSB leg (architecture, Blocks, ports
* and budgets: ladder_core): the reference string (16 units sg13_hv_nmos w 288u l 3.45u ng 8,
* an ideal 32 uA), bit 7's string of 4 units with their gates on it, and bit 7's cascode
* (w 64u l 1u ng 8, gate VCAS), its drain held at AVDD - 0.5 V (the switch and load above it).
* The string is saturated while its top unit is: the leg's saturation voltage is the top unit's
* source voltage plus its vdss (the PSP model's), and the margin is V(Y7) less that
* (architecture: every leg drain >= its Vdsat + 150 mV).
* VSWH: at 100 ns a midscale step's charge, 0.65 pC (325 uA for 2 ns, the rising switch gates
* and their lines, DR14), is drawn from VSWH; the droop is VSWH's level over 80..100 ns less
* its lowest value over 100..400 ns.
* Prints vcas_v, vy7_v, vdsat_leg_v, ileg_ua, vcas_margin_mv, vswh_v, vswh_droop_mv; prints
* "error: ..." and no figures where VCAS or VSWH is off its working range (a dead bias).

.option method=gear reltol=1e-4

vavdd AVDD 0 dc {vdd}
iib AVDD IBIAS 8u
xcb AVDD 0 IBIAS VCAS VSWH AVDD 0 VSWH cas_bias

* the MSB leg's stand-in
iref AVDD IREF 32u
xr0 IREF IREF r1 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr1 r1 IREF r2 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr2 r2 IREF r3 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr3 r3 IREF r4 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr4 r4 IREF r5 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr5 r5 IREF r6 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr6 r6 IREF r7 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr7 r7 IREF r8 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr8 r8 IREF r9 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr9 r9 IREF r10 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr10 r10 IREF r11 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr11 r11 IREF r12 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr12 r12 IREF r13 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr13 r13 IREF r14 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr14 r14 IREF r15 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xr15 r15 IREF 0 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xu3 Y7 IREF u2 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xu2 u2 IREF u1 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xu1 u1 IREF u0 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xu0 u0 IREF 0 0 sg13_hv_nmos w=288u l=3.45u ng=8 m=1
xmc X7 VCAS Y7 0 sg13_hv_nmos w=64u l=1u ng=8 m=1
vx X7 0 {vdd-0.5}

* the step's charge drawn from VSWH
isw VSWH 0 dc 0 pwl(0 0 100n 0 100.05n 325u 102n 325u 102.05n 0)

.control
* the operating point's VSWH lives in the constant plot, which outlasts the op's own plot
let vswh_op = 0
op
let vcas = v(VCAS)
let vy7 = v(Y7)
let vdsat = v(u2) + @n.xu3.nsg13_hv_nmos[vdss]
let margin_mv = 1000 * (vy7 - vdsat)
let vswh_op[0] = v(VSWH)
* a live bias: VCAS (two stacked gate-source voltages, about 2 V) between 1 V and AVDD - 0.5 V,
* VSWH (about VCAS + 0.4 V) above VCAS and 0.2 V under AVDD, and the leg carrying its 128 uA
* within 10 %
let ileg = -i(vx)
if vcas < 1 or vcas > v(AVDD) - 0.5 or vswh_op < vcas or vswh_op > v(AVDD) - 0.2 or ileg < 115u or ileg > 141u
  echo "error: cas_bias is off its working range: VCAS $&vcas V, VSWH $&vswh_op V, leg $&ileg A"
  quit 1
end
echo "vcas_v = $&vcas"
echo "vy7_v = $&vy7"
echo "vdsat_leg_v = $&vdsat"
let ileg_ua = 1e6 * ileg
echo "ileg_ua = $&ileg_ua"
echo "vcas_margin_mv = $&margin_mv"
tran 0.1n 400n
meas tran vswh_pre avg v(VSWH) from=80n to=100n
meas tran vswh_min min v(VSWH) from=100n to=400n
meas tran vswh_end avg v(VSWH) from=350n to=400n
let droop_mv = 1000 * (vswh_pre - vswh_min)
let drift_mv = 1000 * abs(vswh_end - vswh_pre)
* VSWH must hold its operating point before the step and come back to it
if abs(vswh_pre - vswh_op) > 1m or drift_mv > 1
  echo "error: VSWH moves apart from the step: $&vswh_op V at the operating point, $&vswh_pre V before, $&vswh_end V at the end"
  quit 1
end
echo "vswh_v = $&vswh_pre"
echo "vswh_droop_mv = $&droop_mv"
.endc
.end
