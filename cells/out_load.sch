v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_load: the two 2 kOhm rppd loads of blom-ladder, returned to AVDD.} -400 -300 0 0 0.3 0.3 {}
T {Each load is three units in parallel; the unit is rppd w 2 um, l 46.15 um (6 kOhm at typical),
the same unit as vi_conv's Rset (25 in series), so Rload/Rset is a count and the span tracks
over corners. Drawn common-centroid, the six units interleaved A B A B A B.} -400 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -115 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -400 -90 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -65 0 0 {name=p4 lab=OUTN}
N 0 -100 300 -100 {}
C {lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=AVDD}
N 100 -100 100 -30 {}
N 250 -100 250 -30 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RA[2:0] w=2e-6 l=46.15e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=RB[2:0] w=2e-6 l=46.15e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
N 100 30 100 80 {}
N 250 30 250 80 {}
C {lab_pin.sym} 100 80 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 250 80 0 1 {name=l3 sig_type=std_logic lab=OUTN}
T {OUTP load: 3 units in parallel, 2 kOhm} 110 20 0 0 0.15 0.15 {}
T {OUTN load: 3 units in parallel, 2 kOhm} 260 20 0 0 0.15 0.15 {}
