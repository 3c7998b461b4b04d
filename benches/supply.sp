blom-ladder supply bench: AVDD current averaged over a transient with the code moving
* The whole macro as a chip drives it (benches/macro_tb.spice), self-test idle. From the
* operating point at code 0, the code alternates between 255 and 0 every 100 ns from 100 ns
* (all eight inputs toggle at each update: the most switching at a 10 MHz update rate),
* through the sg13g2 buffers. AVDD and DVDD currents are averaged over 200..1200 ns (ten
* updates, five whole periods); 2 ns steps at most.
* Prints iavdd_ma (row iavdd) and idvdd_ma (the buffers and the drivers' logic, for reading).
.include benches/macro_tb.spice
.include benches/st_idle.spice
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref VREFS 0 0.6
vcode iCODE 0 pulse(0 {dvdd} 100n 100p 100p {100n-100p} 200n)
ecd7 iD7 0 iCODE 0 1
ecd6 iD6 0 iCODE 0 1
ecd5 iD5 0 iCODE 0 1
ecd4 iD4 0 iCODE 0 1
ecd3 iD3 0 iCODE 0 1
ecd2 iD2 0 iCODE 0 1
ecd1 iD1 0 iCODE 0 1
ecd0 iD0 0 iCODE 0 1
* KLU with rshunt=1e12 (1 pS from each node to ground): docs/failures.md, F3
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save i(vavdd) i(vdvdd) v(OUTP) v(OUTN)
tran 2n 1.2u
meas tran ia avg i(vavdd) from=200n to=1200n
meas tran id avg i(vdvdd) from=200n to=1200n
let iavdd_ma = -ia * 1000
let idvdd_ma = -id * 1000
echo "iavdd_ma = $&iavdd_ma"
echo "idvdd_ma = $&idvdd_ma"
.endc
.end
