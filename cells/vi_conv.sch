v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_conv: V-to-I converter of blom-ladder (architecture, Blocks, ports and budgets: vi_conv).} -600 -1100 0 0 0.3 0.3 {}
T {A two-stage Miller op-amp (PMOS pair MI1/MI2, NMOS load ML1/ML2, NMOS gain stage M2, Cc with Rz)
drives the NMOS follower MN0, which holds VX = VREF across Rset (25 series rppd units, 150 kOhm):
ISET = VREF/Rset = 4 uA. ISET flows up through the self-biased wide-swing cascoded PMOS diode MC0/MP0,
whose gates VG (mains) and VC (cascodes) are shared by every output as separate unit instances:
IREF = 8 units, IBIAS = 2 units, ITH = 1 unit, op-amp tail = 2 units, gain-stage load = 2 units.
Start-up: MPU/MSN sense the op-amp's bias; with no current SU rises and MSU pulls VGD (and VG) low,
so the state with no current is not an equilibrium and the loop has one operating point.
VX (the follower's source) and VXI (the op-amp's inverting input) are two pins, joined at the top level
through the 0 V source that the stability bench opens: the loop's break point (design review, DR16).} -600 -1060 0 0 0.2 0.2 {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -900 -675 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -900 -650 0 0 {name=p3 lab=VREF}
C {iopin.sym} -900 -625 0 0 {name=p4 lab=IREF}
C {iopin.sym} -900 -600 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -900 -575 0 0 {name=p6 lab=ITH}
C {iopin.sym} -900 -550 0 0 {name=p7 lab=ENA}
C {iopin.sym} -900 -525 0 0 {name=p8 lab=ENAB}
C {iopin.sym} -900 -500 0 0 {name=p9 lab=VX}
C {iopin.sym} -900 -475 0 0 {name=p10 lab=VXI}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP0 l=14u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 -600 0 0 {name=l8 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 20 -600 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MC0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l10 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 -480 0 1 {name=l11 sig_type=std_logic lab=AVDD}
N 20 -570 20 -540 {}
C {lab_pin.sym} 20 -540 0 1 {name=l12 sig_type=std_logic lab=n1}
N 20 -540 20 -510 {}
N 20 -450 20 -420 {}
C {lab_pin.sym} 20 -420 0 1 {name=l13 sig_type=std_logic lab=VGD}
N 20 -420 20 -390 {}
C {sg13g2_pr/rppd.sym} 20 -360 0 0 {name=RB w=0.5e-6 l=219e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
N 20 -330 20 -300 {}
C {lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=VC}
N 20 -300 20 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MN0 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -240 0 1 {name=l16 sig_type=std_logic lab=AVSS}
N 20 -210 20 -180 {}
C {lab_pin.sym} 20 -180 0 1 {name=l17 sig_type=std_logic lab=VX}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=RS[24:0] w=2e-6 l=46.15e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -150 0 1 {name=l18 sig_type=std_logic lab=VX,rs[23:0]}
C {lab_pin.sym} 20 -90 0 1 {name=l19 sig_type=std_logic lab=rs[23:0],AVSS}
T {mirror unit: 14u/14u, 196 um2,
Vov ~0.5 V at 4 uA: sigma(dI/I)
~0.13 % a unit, so IREF/ISET
3 sigma ~0.4 %} 60 -650 0 0 0.15 0.15 {}
T {cascode unit 4u/1u: low Vsg, and small
drain area on the outputs (AVDD ripple
couples through Cdb and Cgd)} 60 -520 0 0 0.15 0.15 {}
T {RB: VG - VC = ISET x RB. Same rppd as Rset,
so ISET x RB = VREF x RB/Rset is fixed over
corners: sets the mains' Vsd (wide swing)} 50 -390 0 0 0.15 0.15 {}
T {follower: wide, weak inversion,
high gm keeps the VX pole far
above the loop's crossover} 60 -270 0 0 0.15 0.15 {}
T {Rset: 25 series units of the load's own
rppd unit (w 2 um, l 46.15 um, 6 kOhm at typ,
as in out_load: each load is 3 in parallel),
so Rload/Rset = (1/3)/25 is a count} 50 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -250 -480 0 0 {name=RF w=0.5e-6 l=243e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -510 0 1 {name=l20 sig_type=std_logic lab=VGD}
N -250 -450 -250 -420 {}
C {lab_pin.sym} -250 -420 0 0 {name=l21 sig_type=std_logic lab=VG}
N -250 -420 -250 -390 {}
C {sg13g2_pr/cap_cmim.sym} -250 -360 0 0 {name=CF model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 -330 0 1 {name=l22 sig_type=std_logic lab=AVDD}
T {RF 125 kOhm with CF 6 pF and the mains'
gate capacitance (both to AVDD) low-pass VG
(pole ~150 kHz): the diode's capacitive
current at 1 MHz (MN0 drain, RB to substrate)
is not copied. RF's own substrate capacitance
sets its upper limit (a divider against CF)} -600 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 -800 0 0 {name=MPU l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -500 -830 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -540 -800 0 0 {name=l24 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} -500 -800 0 1 {name=l25 sig_type=std_logic lab=AVDD}
N -500 -770 -500 -740 {}
N -500 -740 -500 -710 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 -680 0 0 {name=MSN l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -680 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} -500 -650 0 1 {name=l27 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -500 -680 0 1 {name=l28 sig_type=std_logic lab=AVSS}
N -500 -740 -400 -740 {}
C {lab_pin.sym} -500 -740 0 0 {name=l29 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -740 0 0 {name=MSU l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -770 0 1 {name=l30 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -360 -710 0 1 {name=l31 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -360 -740 0 1 {name=l32 sig_type=std_logic lab=AVSS}
T {start-up pull-up: long and weak,
well under the sensor's current;
gate at ENAB: off in power-down} -480 -840 0 0 0.15 0.15 {}
T {sensor: a copy of ML1; its ~4 uA
holds SU low once the op-amp runs} -480 -650 0 0 0.15 0.15 {}
T {start-up pull-down on VGD: off
(Vgs ~0) in operation} -340 -790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -600 0 0 {name=MPR[7:0] l=14u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l33 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 -600 0 0 {name=l34 sig_type=std_logic lab=VG}
C {lab_pin.sym} 300 -600 0 1 {name=l35 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -480 0 0 {name=MCR[7:0] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -480 0 0 {name=l36 sig_type=std_logic lab=VC}
C {lab_pin.sym} 300 -450 0 1 {name=l37 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 300 -480 0 1 {name=l38 sig_type=std_logic lab=AVDD}
N 300 -570 300 -540 {}
C {lab_pin.sym} 300 -540 0 1 {name=l39 sig_type=std_logic lab=nr[7:0]}
N 300 -540 300 -510 {}
T {IREF = 8 units} 340 -650 0 0 0.15 0.15 {}
T {8 cascode units:
same density as MC0} 340 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 530 -600 0 0 {name=MPB[1:0] l=14u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 550 -630 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 510 -600 0 0 {name=l41 sig_type=std_logic lab=VG}
C {lab_pin.sym} 550 -600 0 1 {name=l42 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 530 -480 0 0 {name=MCB[1:0] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 510 -480 0 0 {name=l43 sig_type=std_logic lab=VC}
C {lab_pin.sym} 550 -450 0 1 {name=l44 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 550 -480 0 1 {name=l45 sig_type=std_logic lab=AVDD}
N 550 -570 550 -540 {}
C {lab_pin.sym} 550 -540 0 1 {name=l46 sig_type=std_logic lab=nb[1:0]}
N 550 -540 550 -510 {}
T {IBIAS = 2 units} 590 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -600 0 0 {name=MPH l=14u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l47 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 760 -600 0 0 {name=l48 sig_type=std_logic lab=VG}
C {lab_pin.sym} 800 -600 0 1 {name=l49 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -480 0 0 {name=MCH l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -480 0 0 {name=l50 sig_type=std_logic lab=VC}
C {lab_pin.sym} 800 -450 0 1 {name=l51 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 800 -480 0 1 {name=l52 sig_type=std_logic lab=AVDD}
N 800 -570 800 -540 {}
C {lab_pin.sym} 800 -540 0 1 {name=l53 sig_type=std_logic lab=nh}
N 800 -540 800 -510 {}
T {ITH = 1 unit} 840 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 -600 0 0 {name=MPT[1:0] l=14u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1050 -630 0 1 {name=l54 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1010 -600 0 0 {name=l55 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1050 -600 0 1 {name=l56 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 -480 0 0 {name=MCT[1:0] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 -480 0 0 {name=l57 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1050 -480 0 1 {name=l58 sig_type=std_logic lab=AVDD}
N 1050 -570 1050 -540 {}
C {lab_pin.sym} 1050 -540 0 1 {name=l59 sig_type=std_logic lab=nt[1:0]}
N 1050 -540 1050 -510 {}
T {op-amp tail = 2 units (8 uA),
cascoded for the op-amp's
supply rejection} 1090 -650 0 0 0.15 0.15 {}
N 1050 -450 1050 -400 {}
C {lab_pin.sym} 1050 -400 0 1 {name=l60 sig_type=std_logic lab=TAIL}
N 950 -400 1050 -400 {}
N 1050 -400 1150 -400 {}
N 950 -400 950 -360 {}
N 1150 -400 1150 -360 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 -330 0 0 {name=MI1 l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 910 -330 0 0 {name=l61 sig_type=std_logic lab=VXI}
C {lab_pin.sym} 950 -330 0 1 {name=l62 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1130 -330 0 0 {name=MI2 l=3u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1110 -330 0 0 {name=l63 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1150 -330 0 1 {name=l64 sig_type=std_logic lab=TAIL}
T {input pair 40u/3u, own well at TAIL:
PMOS for the 0.6 V input; 120 um2 gives
sigma(dVt) 0.58 mV for the pair; near weak
inversion for gm} 1190 -350 0 0 0.15 0.15 {}
N 950 -300 950 -270 {}
C {lab_pin.sym} 950 -270 0 0 {name=l65 sig_type=std_logic lab=d1}
N 950 -270 950 -250 {}
N 1150 -300 1150 -270 {}
C {lab_pin.sym} 1150 -270 0 1 {name=l66 sig_type=std_logic lab=d2}
N 1150 -270 1150 -250 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -220 0 0 {name=ML1 l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 910 -220 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 950 -190 0 1 {name=l68 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 950 -220 0 1 {name=l69 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 -220 0 0 {name=ML2 l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 -220 0 0 {name=l70 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1150 -190 0 1 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1150 -220 0 1 {name=l72 sig_type=std_logic lab=AVSS}
T {load 8u/10u: low Vgs keeps MI1/MI2 saturated
at slow; gm below the pair's, so its 80 um2
adds ~0.4 mV sigma at the input} 1190 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 -600 0 0 {name=MPS[1:0] l=14u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1550 -630 0 1 {name=l73 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1510 -600 0 0 {name=l74 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1550 -600 0 1 {name=l75 sig_type=std_logic lab=AVDD}
T {gain-stage load = 2 units (8 uA)} 1590 -650 0 0 0.15 0.15 {}
N 1550 -570 1550 -400 {}
N 1550 -400 1550 -250 {}
C {lab_pin.sym} 1550 -400 0 0 {name=l76 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 -220 0 0 {name=M2 l=3u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1510 -220 0 0 {name=l77 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1550 -190 0 1 {name=l78 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1550 -220 0 1 {name=l79 sig_type=std_logic lab=AVSS}
T {gain stage 5u/3u at 8 uA: about the loads' W/L at
twice their current, so d2 ~ d1; short: its gate
(~40 fF) keeps the second stage's pole (gm2 over
d2's and OUT's capacitance) far above crossover} 1590 -160 0 0 0.15 0.15 {}
N 1550 -400 1700 -400 {}
N 1700 -400 1700 -370 {}
C {sg13g2_pr/rppd.sym} 1700 -340 0 0 {name=RZ w=0.5e-6 l=70e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
N 1700 -310 1700 -285 {}
C {lab_pin.sym} 1700 -285 0 1 {name=l80 sig_type=std_logic lab=nz}
N 1700 -285 1700 -260 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -230 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -200 0 1 {name=l81 sig_type=std_logic lab=d2}
T {Rz 36 kOhm, 1.7/gm(M2) (1/gm ~21 kOhm): the
Miller zero in the left half plane near 8 MHz,
above crossover, so the gain keeps falling (gain margin)} 1730 -380 0 0 0.15 0.15 {}
T {Cc 1.4 pF: crossover 3.3..3.9 MHz at the
corners, under the d1 mirror's pole (~4.5 MHz);
loop gain at 1 MHz (~11 dB) rejects AVDD ripple on VX} 1730 -240 0 0 0.15 0.15 {}
T {Power-down (EN low: ENA at AVSS, ENAB at AVDD; architecture, Power-down (EN)). Every path from AVDD into Rset
is cut by a driven node, none by leakage alone (design review DR15): MPD pulls the mirrors' gate VG to AVDD,
MOD the op-amp's output (the follower MN0's gate) to AVSS, MSD clamps the start-up node SU to AVSS while
MPU's gate (ENAB) switches the start-up pull-up off, and MRD pulls the ladder's gate line IREF to AVSS
(with no current it would hang near a threshold and leak). In operation all five are off (Vgs = 0).} -600 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 300 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 270 0 1 {name=l84 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -480 300 0 1 {name=l85 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -520 300 0 0 {name=l86 sig_type=std_logic lab=ENA}
N -480 330 -480 360 {}
C {lab_pin.sym} -480 360 0 1 {name=l87 sig_type=std_logic lab=VG}
T {MPD 1u/0.45u: VG to AVDD;
its leakage in operation
(pA) drops nV across RF} -440 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=MOD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l88 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -220 300 0 0 {name=l89 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} -180 300 0 1 {name=l90 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -180 330 0 1 {name=l91 sig_type=std_logic lab=AVSS}
T {MOD 0.5u/0.45u: OUT to AVSS,
MN0 off, no current in Rset} -140 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l92 sig_type=std_logic lab=SU}
C {lab_pin.sym} 80 300 0 0 {name=l93 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 120 300 0 1 {name=l94 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 120 330 0 1 {name=l95 sig_type=std_logic lab=AVSS}
T {MSD 0.5u/0.45u: SU to AVSS,
so MSU cannot pull VGD down} 160 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MRD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l96 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 380 300 0 0 {name=l97 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 420 300 0 1 {name=l98 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 330 0 1 {name=l99 sig_type=std_logic lab=AVSS}
T {MRD 2u/0.45u: the gate line IREF
(about 300 pF) to AVSS; off in
operation, pA of leakage against 32 uA} 460 380 0 0 0.15 0.15 {}
