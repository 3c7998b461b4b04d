* blom-ladder model bench, the transistors' part (benches/model.py puts the corner's header and
* the cells in front of it and runs it in one ngspice session, so that every figure below comes
* from one mismatch draw of the whole netlist: design review DR9).
* 1. The dnl bench's count: the whole macro, self-test idle, codes in Gray order, each held
*    100 ns (benches/dnl.sp says why: time steps, trtol, KLU, rshunt and the edges'
*    breakpoints); wrdata writes Vp - Vn and the two output currents (monitors vmop, vmon in
*    spice/blom_ladder.spice).
* 2. Operating points at held codes (the code sources' dc values, altered):
*    code 255: each load and the steered current on OUTN; OUTN's ladder side 100 mV lower
*              (its monitor at -0.1 V), for the output resistance; AVDD 50 mV up and down, for
*              the supply gain;
*    code 0:   the same on OUTP; TT high, the terminating unit's current on TA (monitor vmta).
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
vg7 g7 0 dc 0 pulse(0 1 {128*tcode} 1n 1n {128*tcode-1n} {256*tcode})
vg6 g6 0 dc 0 pulse(0 1 {64*tcode} 1n 1n {128*tcode-1n} {256*tcode})
vg5 g5 0 dc 0 pulse(0 1 {32*tcode} 1n 1n {64*tcode-1n} {128*tcode})
vg4 g4 0 dc 0 pulse(0 1 {16*tcode} 1n 1n {32*tcode-1n} {64*tcode})
vg3 g3 0 dc 0 pulse(0 1 {8*tcode} 1n 1n {16*tcode-1n} {32*tcode})
vg2 g2 0 dc 0 pulse(0 1 {4*tcode} 1n 1n {8*tcode-1n} {16*tcode})
vg1 g1 0 dc 0 pulse(0 1 {2*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vg0 g0 0 dc 0 pulse(0 1 {1*tcode} 1n 1n {2*tcode-1n} {4*tcode})
bd7 iD7 0 V = V(g7) * V(DVDD)
bd6 iD6 0 V = V(g6) * V(DVDD)
bd5 iD5 0 V = V(g5) * V(DVDD)
bd4 iD4 0 V = V(g4) * V(DVDD)
bd3 iD3 0 V = V(g3) * V(DVDD)
bd2 iD2 0 V = V(g2) * V(DVDD)
bd1 iD1 0 V = V(g1) * V(DVDD)
bd0 iD0 0 V = V(g0) * V(DVDD)
.csparam vdd_run = {vdd}
.csparam dvdd_run = {dvdd}
* Newton's tolerance and rshunt in the count as the dnl bench's: reltol 1e-3 at typ and fast,
* 1e-4 where trtol is lower; rshunt 1e11 (10 pS from every node). At 1e12 the count of typical
* sample 2 stopped with 'timestep too small' 1.2 ns after a code edge, as F42's dnl runs had
* (docs/failures.md F60). The operating points below difference currents (the output
* resistance, the supply gain) and all run at reltol 1e-4 and rshunt 1e12: at 1e11 the shunts'
* own currents, which follow AVDD, made the supply gain about three times larger.
.options method=gear reltol=1e-3 trtol=1000 klu rshunt=1e11
.control
if vdd_run < 3.15
  option trtol=600 reltol=1e-4
  echo "slow corner: trtol 600, reltol 1e-4 (as the dnl bench)"
end
if $?dnl_trtol
  option trtol=$dnl_trtol reltol=1e-4
  echo "trtol $dnl_trtol (the configuration's dnl_trtol), reltol 1e-4"
end
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(AVDD) i(v.xdut.vmop) i(v.xdut.vmon) i(v.xdut.vmta)
tran 10n 25.6u
wrdata model_tr_wave.txt v(OUTP) v(OUTN) i(v.xdut.vmop) i(v.xdut.vmon)
option reltol=1e-4 rshunt=1e12
* -- code 255
alter vg7 dc=1
alter vg6 dc=1
alter vg5 dc=1
alter vg4 dc=1
alter vg3 dc=1
alter vg2 dc=1
alter vg1 dc=1
alter vg0 dc=1
op
let c255_avdd = v(AVDD)
let c255_outn = v(OUTN)
let c255_outp = v(OUTP)
let c255_in = i(v.xdut.vmon)
let c255_ip = i(v.xdut.vmop)
print c255_avdd c255_outn c255_outp c255_in c255_ip
alter v.xdut.vmon dc=-0.1
op
let c255_in_low = i(v.xdut.vmon)
print c255_in_low
alter v.xdut.vmon dc=0
let vup = vdd_run + 0.05
alter vavdd dc=$&vup
op
let c255_in_up = i(v.xdut.vmon)
let c255_avdd_up = v(AVDD)
let c255_outn_up = v(OUTN)
print c255_in_up c255_avdd_up c255_outn_up
let vdn = vdd_run - 0.05
alter vavdd dc=$&vdn
op
let c255_in_dn = i(v.xdut.vmon)
let c255_avdd_dn = v(AVDD)
let c255_outn_dn = v(OUTN)
print c255_in_dn c255_avdd_dn c255_outn_dn
alter vavdd dc=$&vdd_run
* -- code 0
alter vg7 dc=0
alter vg6 dc=0
alter vg5 dc=0
alter vg4 dc=0
alter vg3 dc=0
alter vg2 dc=0
alter vg1 dc=0
alter vg0 dc=0
op
let c0_avdd = v(AVDD)
let c0_outp = v(OUTP)
let c0_outn = v(OUTN)
let c0_ip = i(v.xdut.vmop)
let c0_in = i(v.xdut.vmon)
print c0_avdd c0_outp c0_outn c0_ip c0_in
alter v.xdut.vmop dc=-0.1
op
let c0_ip_low = i(v.xdut.vmop)
print c0_ip_low
alter v.xdut.vmop dc=0
alter vtt dc=$&dvdd_run
op
let c0_ita = i(v.xdut.vmta)
print c0_ita
.endc
