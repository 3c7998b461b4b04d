blom-ladder stability bench: phase margin of every feedback loop of the macro
* The whole macro (benches/macro_tb.spice) at code 128, self-test idle, VREF from its 1 kOhm
* source. Each loop is opened for AC at its break point, a 0 V source in the top level between
* the loop's driver side and its load side, by Middlebrook's double injection: a voltage run
* (the break source carries 1 V AC) and a current run (1 A AC into the driver side, the source at
* 0 V AC), each written to a file; benches/loopgain.py (the post script) forms the loop gain
* and prints each loop's phase margin, crossover and gain margin, and pm_deg, the smallest margin.
* Loops: vi (vi_conv's op-amp loop), broken by the top level's vloop between vi_conv's pins VX
* (the follower's source, the driver) and VXI (the op-amp's inverting input, the load); sw
* (cas_bias's VSWH regulator), broken by the top level's vfb between cas_bias's pins VSWH (the
* pass device's drain, the driver) and FB (the error amplifier's input).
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
* vi_conv: voltage run, then current run (1 A into VX; i(vloop) flows from VX into VXI)
alter @v.xdut.vloop[acmag] = 1
ac dec 20 1k 1g
wrdata loop_vi_v.txt v(xdut.vx) v(xdut.vxi)
alter @v.xdut.vloop[acmag] = 0
alter @iinj_vi[acmag] = 1
ac dec 20 1k 1g
wrdata loop_vi_i.txt i(v.xdut.vloop)
alter @iinj_vi[acmag] = 0
* cas_bias: the same two runs (1 A into VSWH; i(vfb) flows from VSWH into FB)
alter @v.xdut.vfb[acmag] = 1
ac dec 20 1k 1g
wrdata loop_sw_v.txt v(xdut.vswh) v(xdut.fb)
alter @v.xdut.vfb[acmag] = 0
alter @iinj_sw[acmag] = 1
ac dec 20 1k 1g
wrdata loop_sw_i.txt i(v.xdut.vfb)
.endc
.end
