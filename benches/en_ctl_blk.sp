blom-ladder en_ctl_blk: EN to ENA and ENAB, their static levels and delays, en_ctl alone
* EN comes from an sg13g2_buf_1 on DVDD (a real edge at DVDD's logic levels): low for 2 us, high
* from 2 us to 6 us, low again to 10 us. ENA and ENAB each carry 2 pF to AVSS, twice the 1 pF
* estimated for what they drive: the power-down switches' gates (on ENA about 42 um2, mostly
* the nine drivers' 10u/0.45u DVDD switches; on ENAB about 60 um2, mostly vi_conv's 0.5u/100u
* start-up pull-up), under 0.5 pF each, and their lines at 0.2 fF a um, about 0.5 pF more.
* Levels at the end of each phase (1.9, 5.9 and 9.9 us); delays from EN's 50 % (DVDD / 2) to
* the output's 50 % (AVDD / 2), on EN's rise and fall. Prints every level and delay, then
* level_worst_v (the largest distance of an output from its rail, AVDD or AVSS) and
* delay_worst_ns. The delays are measured only after every level has been checked against its
* rail: a shifter that does not switch prints no figure.
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
ven iEN 0 pwl(0 0 2u 0 2.001u {dvdd} 6u {dvdd} 6.001u 0)
xben EN iEN DVDD 0 sg13g2_buf_1
xdut AVDD 0 DVDD 0 EN ENA ENAB en_ctl
cena ENA 0 2p
cenab ENAB 0 2p
.options method=gear reltol=1e-4
.control
save v(AVDD) v(DVDD) v(EN) v(ENA) v(ENAB)
tran 1n 10u
* the supplies as simulated (a .param is not seen here)
meas tran vh find v(AVDD) at=1u
meas tran vd find v(DVDD) at=1u
meas tran ena_l1 find v(ENA) at=1.9u
meas tran enab_l1 find v(ENAB) at=1.9u
meas tran ena_h find v(ENA) at=5.9u
meas tran enab_h find v(ENAB) at=5.9u
meas tran ena_l2 find v(ENA) at=9.9u
meas tran enab_l2 find v(ENAB) at=9.9u
* distance from the rail each should sit on: EN low, ENA at AVSS and ENAB at AVDD; EN high, the reverse
let lv = vector(6)
let lv[0] = abs(ena_l1)
let lv[1] = abs(ena_l2)
let lv[2] = abs(vh - enab_l1)
let lv[3] = abs(vh - enab_l2)
let lv[4] = abs(vh - ena_h)
let lv[5] = abs(enab_h)
let ena_low_v = vecmax(lv[0,1])
let enab_high_drop_v = vecmax(lv[2,3])
let ena_high_drop_v = lv[4]
let enab_low_v = lv[5]
let level_worst_v = vecmax(lv)
echo "ena_low_v = $&ena_low_v"
echo "enab_high_drop_v = $&enab_high_drop_v"
echo "ena_high_drop_v = $&ena_high_drop_v"
echo "enab_low_v = $&enab_low_v"
echo "level_worst_v = $&level_worst_v"
if level_worst_v > 0.5
  echo "error: en_ctl does not switch (an output over 0.5 V from its rail); no delay is measured"
  quit 1
end
let hd = vd / 2
let ha = vh / 2
meas tran t_en_r when v(EN) = hd rise=1
meas tran t_en_f when v(EN) = hd fall=1
meas tran t_ena_r when v(ENA) = ha rise=1
meas tran t_ena_f when v(ENA) = ha fall=1
meas tran t_enab_f when v(ENAB) = ha fall=1
meas tran t_enab_r when v(ENAB) = ha rise=1
let dl = vector(4)
let dl[0] = (t_ena_r - t_en_r) * 1e9
let dl[1] = (t_enab_f - t_en_r) * 1e9
let dl[2] = (t_ena_f - t_en_f) * 1e9
let dl[3] = (t_enab_r - t_en_f) * 1e9
let ena_rise_ns = dl[0]
let enab_fall_ns = dl[1]
let ena_fall_ns = dl[2]
let enab_rise_ns = dl[3]
let delay_worst_ns = vecmax(dl)
echo "ena_rise_ns = $&ena_rise_ns"
echo "enab_fall_ns = $&enab_fall_ns"
echo "ena_fall_ns = $&ena_fall_ns"
echo "enab_rise_ns = $&enab_rise_ns"
echo "delay_worst_ns = $&delay_worst_ns"
.endc
.end
