blom-ladder stability bench: phase margin of every feedback loop of the macro
* The whole macro (benches/macro_tb.spice) at code 128, self-test idle, VREF from its 1 kOhm
* source. Each loop is opened for AC at its break point, a 0 V source in the cell, by
* Middlebrook's double injection: a voltage run (the break source carries 1 V AC) gives
* Tv = -v(driver side) / v(load side); a current run (1 A AC into the break node, the source
* at 0 V AC) gives Ti = -i(driver side) / i(load side); the loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2), exact whatever the impedances at the break.
* Loops: vi_conv's op-amp loop, broken by the top level's vloop between vi_conv's pins VX (the
* follower's source, the driver) and VXI (the op-amp's inverting input, the load); cas_bias's
* VSWH regulator, broken by the top level's vfb between cas_bias's pins VSWH (the pass device's
* drain, the driver) and FB (the error amplifier's input).
* Prints pm_deg_LOOP and ugf_hz_LOOP for each loop (vi, sw) and pm_deg, the smallest margin.
.include benches/macro_tb.spice
.include benches/st_idle.spice
vavdd AVDD 0 dc {vdd}
vdvss DVSS 0 dc 0
vdvdd DVDD DVSS dc {dvdd}
* EN high: the macro on
ven iEN DVSS dc {dvdd}
vref VREFS 0 dc 0.6
* code 128: bit 7 high
vd7 iD7 0 dc {dvdd}
vd6 iD6 0 dc 0
vd5 iD5 0 dc 0
vd4 iD4 0 dc 0
vd3 iD3 0 dc 0
vd2 iD2 0 dc 0
vd1 iD1 0 dc 0
vd0 iD0 0 dc 0
* current injection into the break node of vi_conv's loop (0 A until the current run)
iinj_vi 0 xdut.VX dc 0 ac 0
iinj_sw 0 xdut.VSWH dc 0 ac 0
* KLU with rshunt=1e12 (1 pS from each node to ground): docs/failures.md, F3
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
* vi_conv: voltage injection
alter @v.xdut.vloop[acmag] = 1
ac dec 20 1k 1g
let tv = -v(xdut.vx) / v(xdut.vxi)
* current injection: the source's current flows from VX through it into VXI (the load side)
alter @v.xdut.vloop[acmag] = 0
alter @iinj_vi[acmag] = 1
ac dec 20 1k 1g
let ix = i(v.xdut.vloop)
let ti = -(1 - ix) / ix
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_vi when tdb = 0
meas ac ph_vi find tph when tdb = 0
let pm_vi = 180 + ph_vi
echo "ugf_hz_vi = $&ugf_vi"
echo "pm_deg_vi = $&pm_vi"
set pmvi = "$&pm_vi"
alter @iinj_vi[acmag] = 0
* cas_bias: VSWH regulator, the same two runs
alter @v.xdut.vfb[acmag] = 1
ac dec 20 1k 1g
let tv = -v(xdut.vswh) / v(xdut.fb)
alter @v.xdut.vfb[acmag] = 0
alter @iinj_sw[acmag] = 1
ac dec 20 1k 1g
let ix = i(v.xdut.vfb)
let ti = -(1 - ix) / ix
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_sw when tdb = 0
meas ac ph_sw find tph when tdb = 0
let pm_sw = 180 + ph_sw
echo "ugf_hz_sw = $&ugf_sw"
echo "pm_deg_sw = $&pm_sw"
let pm_min = $pmvi
if pm_sw < pm_min
  let pm_min = pm_sw
end
echo "pm_deg = $&pm_min"
.endc
.end
