v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder_core: the W-2W current ladder of blom-ladder, its cascodes and switch pairs (8 bits, 1 uA LSB).} -700 -900 0 0 0.4 0.4 {}
T {One unit, sg13_hv_nmos 288 um x 3.45 um (ng 8), throughout: shunt leg = 4 units in series, series element = 2} -700 -850 0 0 0.25 0.25 {}
T {units in series, terminating leg = 4 units in series, reference = 16 units in series carrying IREF = 32 uA, so the} -700 -825 0 0 0.25 0.25 {}
T {ladder carries 256 uA and the MSB leg 128 uA. A string, not one unit, spans each leg's channel: the kit's PSP model splits} -700 -800 0 0 0.25 0.25 {}
T {a saturated single unit against the rest about 0.97:1 (design review DR10). 994 um2 a unit, L 3.45 um: length spread and} -700 -775 0 0 0.25 0.25 {}
T {random DNL inside budget (DR11); at this length and current density the split of stage k stays within 0.25 LSB / 2^k at} -700 -750 0 0 0.25 0.25 {}
T {tt 27 C, ss -40 C, ff 105 C, ss 105 C and ff -40 C with the leg drains at 1.0..1.1 V (DR12; docs/failures.md, F2).} -700 -725 0 0 0.25 0.25 {}
T {Ladder nodes N1..N7 (N0 = AVSS); leg j (2^j uA) sources into N(7-j). Each leg: string -> Yj -> cascode (gate VCAS) ->} -700 -700 0 0 0.25 0.25 {}
T {Xj -> switch to OUTP (GP), OUTN (GN), TA (GA) or TB (GB). Terminating leg: YT -> XT -> DUMP (GPT) or TA (GAT).} -700 -675 0 0 0.25 0.25 {}
C {iopin.sym} -700 -560 0 0 {name=p1 lab=AVSS}
C {iopin.sym} -700 -535 0 0 {name=p2 lab=IREF}
C {iopin.sym} -700 -510 0 0 {name=p3 lab=VCAS}
C {iopin.sym} -700 -485 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -700 -460 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -700 -435 0 0 {name=p6 lab=TA}
C {iopin.sym} -700 -410 0 0 {name=p7 lab=TB}
C {iopin.sym} -700 -385 0 0 {name=p8 lab=DUMP}
C {iopin.sym} -700 -360 0 0 {name=p9 lab=GP[7:0]}
C {iopin.sym} -700 -335 0 0 {name=p10 lab=GN[7:0]}
C {iopin.sym} -700 -310 0 0 {name=p11 lab=GA[7:0]}
C {iopin.sym} -700 -285 0 0 {name=p12 lab=GB[7:0]}
C {iopin.sym} -700 -260 0 0 {name=p13 lab=GPT}
C {iopin.sym} -700 -235 0 0 {name=p14 lab=GAT}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -100 0 0 {name=MR[15:0] l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l15 sig_type=std_logic lab=IREF,R[14:0]}
C {lab_pin.sym} -320 -100 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -280 -70 0 1 {name=l17 sig_type=std_logic lab=R[14:0],AVSS}
C {lab_pin.sym} -280 -100 0 1 {name=l18 sig_type=std_logic lab=AVSS}
T {reference: 16 units in series (MR[15] at the top),} -250 -60 0 0 0.2 0.2 {}
T {diode-connected at IREF = 32 uA: the ladder's gate node} -250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 70 -420 0 0 {name=MP7 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 50 -420 0 0 {name=l19 sig_type=std_logic lab=GP[7]}
C {lab_pin.sym} 90 -420 0 1 {name=l20 sig_type=std_logic lab=AVSS}
N 90 -450 90 -480 {}
C {lab_pin.sym} 90 -480 0 1 {name=l21 sig_type=std_logic lab=OUTP}
N 90 -390 90 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -420 0 0 {name=MN7 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 190 -420 0 0 {name=l22 sig_type=std_logic lab=GN[7]}
C {lab_pin.sym} 230 -420 0 1 {name=l23 sig_type=std_logic lab=AVSS}
N 230 -450 230 -480 {}
C {lab_pin.sym} 230 -480 0 1 {name=l24 sig_type=std_logic lab=OUTN}
N 230 -390 230 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -420 0 0 {name=MA7 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 330 -420 0 0 {name=l25 sig_type=std_logic lab=GA[7]}
C {lab_pin.sym} 370 -420 0 1 {name=l26 sig_type=std_logic lab=AVSS}
N 370 -450 370 -480 {}
C {lab_pin.sym} 370 -480 0 1 {name=l27 sig_type=std_logic lab=TA}
N 370 -390 370 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 490 -420 0 0 {name=MB7 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -420 0 0 {name=l28 sig_type=std_logic lab=GB[7]}
C {lab_pin.sym} 510 -420 0 1 {name=l29 sig_type=std_logic lab=AVSS}
N 510 -450 510 -480 {}
C {lab_pin.sym} 510 -480 0 1 {name=l30 sig_type=std_logic lab=TB}
N 510 -390 510 -340 {}
N 90 -340 230 -340 {}
N 230 -340 300 -340 {}
N 300 -340 370 -340 {}
N 370 -340 510 -340 {}
N 300 -340 300 -290 {}
C {lab_pin.sym} 300 -340 0 1 {name=l31 sig_type=std_logic lab=X7}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -260 0 0 {name=MC7 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -260 0 0 {name=l32 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 300 -260 0 1 {name=l33 sig_type=std_logic lab=AVSS}
N 300 -230 300 -200 {}
C {lab_pin.sym} 300 -200 0 1 {name=l34 sig_type=std_logic lab=Y7}
N 300 -200 300 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -140 0 0 {name=MU7_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -140 0 1 {name=l35 sig_type=std_logic lab=AVSS}
N 300 -110 300 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=MU7_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -60 0 1 {name=l36 sig_type=std_logic lab=AVSS}
N 300 -30 300 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 20 0 0 {name=MU7_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 20 0 1 {name=l37 sig_type=std_logic lab=AVSS}
N 300 50 300 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=MU7_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 100 0 1 {name=l38 sig_type=std_logic lab=AVSS}
N 260 -140 260 -60 {}
N 260 -60 260 20 {}
N 260 20 260 100 {}
C {lab_pin.sym} 260 -160 0 0 {name=l39 sig_type=std_logic lab=IREF}
N 260 -160 260 -140 {}
N 300 130 300 200 {}
T {switches: L 0.45 um for speed, W 0.5 um x 2^j: the same} 60 -560 0 0 0.18 0.18 {}
T {current density and Vgs in every leg, one source node Xj each} 60 -540 0 0 0.18 0.18 {}
T {cascode: L 1 um, W 0.5 um x 2^j (2 uA a um, as the replica} 330 -290 0 0 0.18 0.18 {}
T {in cas_bias): every leg drain Yj at one voltage} 330 -270 0 0 0.18 0.18 {}
T {shunt leg: 4 units in series} 330 -100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 -420 0 0 {name=MP6 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 550 -420 0 0 {name=l40 sig_type=std_logic lab=GP[6]}
C {lab_pin.sym} 590 -420 0 1 {name=l41 sig_type=std_logic lab=AVSS}
N 590 -450 590 -480 {}
C {lab_pin.sym} 590 -480 0 1 {name=l42 sig_type=std_logic lab=OUTP}
N 590 -390 590 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 -420 0 0 {name=MN6 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 690 -420 0 0 {name=l43 sig_type=std_logic lab=GN[6]}
C {lab_pin.sym} 730 -420 0 1 {name=l44 sig_type=std_logic lab=AVSS}
N 730 -450 730 -480 {}
C {lab_pin.sym} 730 -480 0 1 {name=l45 sig_type=std_logic lab=OUTN}
N 730 -390 730 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -420 0 0 {name=MA6 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -420 0 0 {name=l46 sig_type=std_logic lab=GA[6]}
C {lab_pin.sym} 870 -420 0 1 {name=l47 sig_type=std_logic lab=AVSS}
N 870 -450 870 -480 {}
C {lab_pin.sym} 870 -480 0 1 {name=l48 sig_type=std_logic lab=TA}
N 870 -390 870 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -420 0 0 {name=MB6 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -420 0 0 {name=l49 sig_type=std_logic lab=GB[6]}
C {lab_pin.sym} 1010 -420 0 1 {name=l50 sig_type=std_logic lab=AVSS}
N 1010 -450 1010 -480 {}
C {lab_pin.sym} 1010 -480 0 1 {name=l51 sig_type=std_logic lab=TB}
N 1010 -390 1010 -340 {}
N 590 -340 730 -340 {}
N 730 -340 800 -340 {}
N 800 -340 870 -340 {}
N 870 -340 1010 -340 {}
N 800 -340 800 -290 {}
C {lab_pin.sym} 800 -340 0 1 {name=l52 sig_type=std_logic lab=X6}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -260 0 0 {name=MC6 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -260 0 0 {name=l53 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 800 -260 0 1 {name=l54 sig_type=std_logic lab=AVSS}
N 800 -230 800 -200 {}
C {lab_pin.sym} 800 -200 0 1 {name=l55 sig_type=std_logic lab=Y6}
N 800 -200 800 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -140 0 0 {name=MU6_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -140 0 1 {name=l56 sig_type=std_logic lab=AVSS}
N 800 -110 800 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -60 0 0 {name=MU6_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -60 0 1 {name=l57 sig_type=std_logic lab=AVSS}
N 800 -30 800 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 20 0 0 {name=MU6_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 20 0 1 {name=l58 sig_type=std_logic lab=AVSS}
N 800 50 800 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 100 0 0 {name=MU6_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 100 0 1 {name=l59 sig_type=std_logic lab=AVSS}
N 760 -140 760 -60 {}
N 760 -60 760 20 {}
N 760 20 760 100 {}
C {lab_pin.sym} 760 -160 0 0 {name=l60 sig_type=std_logic lab=IREF}
N 760 -160 760 -140 {}
N 800 130 800 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 -420 0 0 {name=MP5 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -420 0 0 {name=l61 sig_type=std_logic lab=GP[5]}
C {lab_pin.sym} 1090 -420 0 1 {name=l62 sig_type=std_logic lab=AVSS}
N 1090 -450 1090 -480 {}
C {lab_pin.sym} 1090 -480 0 1 {name=l63 sig_type=std_logic lab=OUTP}
N 1090 -390 1090 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 -420 0 0 {name=MN5 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1190 -420 0 0 {name=l64 sig_type=std_logic lab=GN[5]}
C {lab_pin.sym} 1230 -420 0 1 {name=l65 sig_type=std_logic lab=AVSS}
N 1230 -450 1230 -480 {}
C {lab_pin.sym} 1230 -480 0 1 {name=l66 sig_type=std_logic lab=OUTN}
N 1230 -390 1230 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -420 0 0 {name=MA5 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 -420 0 0 {name=l67 sig_type=std_logic lab=GA[5]}
C {lab_pin.sym} 1370 -420 0 1 {name=l68 sig_type=std_logic lab=AVSS}
N 1370 -450 1370 -480 {}
C {lab_pin.sym} 1370 -480 0 1 {name=l69 sig_type=std_logic lab=TA}
N 1370 -390 1370 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1490 -420 0 0 {name=MB5 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -420 0 0 {name=l70 sig_type=std_logic lab=GB[5]}
C {lab_pin.sym} 1510 -420 0 1 {name=l71 sig_type=std_logic lab=AVSS}
N 1510 -450 1510 -480 {}
C {lab_pin.sym} 1510 -480 0 1 {name=l72 sig_type=std_logic lab=TB}
N 1510 -390 1510 -340 {}
N 1090 -340 1230 -340 {}
N 1230 -340 1300 -340 {}
N 1300 -340 1370 -340 {}
N 1370 -340 1510 -340 {}
N 1300 -340 1300 -290 {}
C {lab_pin.sym} 1300 -340 0 1 {name=l73 sig_type=std_logic lab=X5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -260 0 0 {name=MC5 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -260 0 0 {name=l74 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1300 -260 0 1 {name=l75 sig_type=std_logic lab=AVSS}
N 1300 -230 1300 -200 {}
C {lab_pin.sym} 1300 -200 0 1 {name=l76 sig_type=std_logic lab=Y5}
N 1300 -200 1300 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -140 0 0 {name=MU5_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -140 0 1 {name=l77 sig_type=std_logic lab=AVSS}
N 1300 -110 1300 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -60 0 0 {name=MU5_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -60 0 1 {name=l78 sig_type=std_logic lab=AVSS}
N 1300 -30 1300 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 20 0 0 {name=MU5_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 20 0 1 {name=l79 sig_type=std_logic lab=AVSS}
N 1300 50 1300 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 100 0 0 {name=MU5_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 100 0 1 {name=l80 sig_type=std_logic lab=AVSS}
N 1260 -140 1260 -60 {}
N 1260 -60 1260 20 {}
N 1260 20 1260 100 {}
C {lab_pin.sym} 1260 -160 0 0 {name=l81 sig_type=std_logic lab=IREF}
N 1260 -160 1260 -140 {}
N 1300 130 1300 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 -420 0 0 {name=MP4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 -420 0 0 {name=l82 sig_type=std_logic lab=GP[4]}
C {lab_pin.sym} 1590 -420 0 1 {name=l83 sig_type=std_logic lab=AVSS}
N 1590 -450 1590 -480 {}
C {lab_pin.sym} 1590 -480 0 1 {name=l84 sig_type=std_logic lab=OUTP}
N 1590 -390 1590 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1710 -420 0 0 {name=MN4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1690 -420 0 0 {name=l85 sig_type=std_logic lab=GN[4]}
C {lab_pin.sym} 1730 -420 0 1 {name=l86 sig_type=std_logic lab=AVSS}
N 1730 -450 1730 -480 {}
C {lab_pin.sym} 1730 -480 0 1 {name=l87 sig_type=std_logic lab=OUTN}
N 1730 -390 1730 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 -420 0 0 {name=MA4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 -420 0 0 {name=l88 sig_type=std_logic lab=GA[4]}
C {lab_pin.sym} 1870 -420 0 1 {name=l89 sig_type=std_logic lab=AVSS}
N 1870 -450 1870 -480 {}
C {lab_pin.sym} 1870 -480 0 1 {name=l90 sig_type=std_logic lab=TA}
N 1870 -390 1870 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -420 0 0 {name=MB4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -420 0 0 {name=l91 sig_type=std_logic lab=GB[4]}
C {lab_pin.sym} 2010 -420 0 1 {name=l92 sig_type=std_logic lab=AVSS}
N 2010 -450 2010 -480 {}
C {lab_pin.sym} 2010 -480 0 1 {name=l93 sig_type=std_logic lab=TB}
N 2010 -390 2010 -340 {}
N 1590 -340 1730 -340 {}
N 1730 -340 1800 -340 {}
N 1800 -340 1870 -340 {}
N 1870 -340 2010 -340 {}
N 1800 -340 1800 -290 {}
C {lab_pin.sym} 1800 -340 0 1 {name=l94 sig_type=std_logic lab=X4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -260 0 0 {name=MC4 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -260 0 0 {name=l95 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1800 -260 0 1 {name=l96 sig_type=std_logic lab=AVSS}
N 1800 -230 1800 -200 {}
C {lab_pin.sym} 1800 -200 0 1 {name=l97 sig_type=std_logic lab=Y4}
N 1800 -200 1800 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -140 0 0 {name=MU4_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -140 0 1 {name=l98 sig_type=std_logic lab=AVSS}
N 1800 -110 1800 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -60 0 0 {name=MU4_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -60 0 1 {name=l99 sig_type=std_logic lab=AVSS}
N 1800 -30 1800 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 20 0 0 {name=MU4_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 20 0 1 {name=l100 sig_type=std_logic lab=AVSS}
N 1800 50 1800 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 100 0 0 {name=MU4_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 100 0 1 {name=l101 sig_type=std_logic lab=AVSS}
N 1760 -140 1760 -60 {}
N 1760 -60 1760 20 {}
N 1760 20 1760 100 {}
C {lab_pin.sym} 1760 -160 0 0 {name=l102 sig_type=std_logic lab=IREF}
N 1760 -160 1760 -140 {}
N 1800 130 1800 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2070 -420 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 -420 0 0 {name=l103 sig_type=std_logic lab=GP[3]}
C {lab_pin.sym} 2090 -420 0 1 {name=l104 sig_type=std_logic lab=AVSS}
N 2090 -450 2090 -480 {}
C {lab_pin.sym} 2090 -480 0 1 {name=l105 sig_type=std_logic lab=OUTP}
N 2090 -390 2090 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2210 -420 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2190 -420 0 0 {name=l106 sig_type=std_logic lab=GN[3]}
C {lab_pin.sym} 2230 -420 0 1 {name=l107 sig_type=std_logic lab=AVSS}
N 2230 -450 2230 -480 {}
C {lab_pin.sym} 2230 -480 0 1 {name=l108 sig_type=std_logic lab=OUTN}
N 2230 -390 2230 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 -420 0 0 {name=MA3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 -420 0 0 {name=l109 sig_type=std_logic lab=GA[3]}
C {lab_pin.sym} 2370 -420 0 1 {name=l110 sig_type=std_logic lab=AVSS}
N 2370 -450 2370 -480 {}
C {lab_pin.sym} 2370 -480 0 1 {name=l111 sig_type=std_logic lab=TA}
N 2370 -390 2370 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2490 -420 0 0 {name=MB3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -420 0 0 {name=l112 sig_type=std_logic lab=GB[3]}
C {lab_pin.sym} 2510 -420 0 1 {name=l113 sig_type=std_logic lab=AVSS}
N 2510 -450 2510 -480 {}
C {lab_pin.sym} 2510 -480 0 1 {name=l114 sig_type=std_logic lab=TB}
N 2510 -390 2510 -340 {}
N 2090 -340 2230 -340 {}
N 2230 -340 2300 -340 {}
N 2300 -340 2370 -340 {}
N 2370 -340 2510 -340 {}
N 2300 -340 2300 -290 {}
C {lab_pin.sym} 2300 -340 0 1 {name=l115 sig_type=std_logic lab=X3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -260 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -260 0 0 {name=l116 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2300 -260 0 1 {name=l117 sig_type=std_logic lab=AVSS}
N 2300 -230 2300 -200 {}
C {lab_pin.sym} 2300 -200 0 1 {name=l118 sig_type=std_logic lab=Y3}
N 2300 -200 2300 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -140 0 0 {name=MU3_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -140 0 1 {name=l119 sig_type=std_logic lab=AVSS}
N 2300 -110 2300 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -60 0 0 {name=MU3_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -60 0 1 {name=l120 sig_type=std_logic lab=AVSS}
N 2300 -30 2300 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 20 0 0 {name=MU3_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 20 0 1 {name=l121 sig_type=std_logic lab=AVSS}
N 2300 50 2300 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 100 0 0 {name=MU3_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 100 0 1 {name=l122 sig_type=std_logic lab=AVSS}
N 2260 -140 2260 -60 {}
N 2260 -60 2260 20 {}
N 2260 20 2260 100 {}
C {lab_pin.sym} 2260 -160 0 0 {name=l123 sig_type=std_logic lab=IREF}
N 2260 -160 2260 -140 {}
N 2300 130 2300 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2570 -420 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2550 -420 0 0 {name=l124 sig_type=std_logic lab=GP[2]}
C {lab_pin.sym} 2590 -420 0 1 {name=l125 sig_type=std_logic lab=AVSS}
N 2590 -450 2590 -480 {}
C {lab_pin.sym} 2590 -480 0 1 {name=l126 sig_type=std_logic lab=OUTP}
N 2590 -390 2590 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2710 -420 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2690 -420 0 0 {name=l127 sig_type=std_logic lab=GN[2]}
C {lab_pin.sym} 2730 -420 0 1 {name=l128 sig_type=std_logic lab=AVSS}
N 2730 -450 2730 -480 {}
C {lab_pin.sym} 2730 -480 0 1 {name=l129 sig_type=std_logic lab=OUTN}
N 2730 -390 2730 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -420 0 0 {name=MA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 -420 0 0 {name=l130 sig_type=std_logic lab=GA[2]}
C {lab_pin.sym} 2870 -420 0 1 {name=l131 sig_type=std_logic lab=AVSS}
N 2870 -450 2870 -480 {}
C {lab_pin.sym} 2870 -480 0 1 {name=l132 sig_type=std_logic lab=TA}
N 2870 -390 2870 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2990 -420 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -420 0 0 {name=l133 sig_type=std_logic lab=GB[2]}
C {lab_pin.sym} 3010 -420 0 1 {name=l134 sig_type=std_logic lab=AVSS}
N 3010 -450 3010 -480 {}
C {lab_pin.sym} 3010 -480 0 1 {name=l135 sig_type=std_logic lab=TB}
N 3010 -390 3010 -340 {}
N 2590 -340 2730 -340 {}
N 2730 -340 2800 -340 {}
N 2800 -340 2870 -340 {}
N 2870 -340 3010 -340 {}
N 2800 -340 2800 -290 {}
C {lab_pin.sym} 2800 -340 0 1 {name=l136 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -260 0 0 {name=MC2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -260 0 0 {name=l137 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2800 -260 0 1 {name=l138 sig_type=std_logic lab=AVSS}
N 2800 -230 2800 -200 {}
C {lab_pin.sym} 2800 -200 0 1 {name=l139 sig_type=std_logic lab=Y2}
N 2800 -200 2800 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -140 0 0 {name=MU2_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -140 0 1 {name=l140 sig_type=std_logic lab=AVSS}
N 2800 -110 2800 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -60 0 0 {name=MU2_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -60 0 1 {name=l141 sig_type=std_logic lab=AVSS}
N 2800 -30 2800 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 20 0 0 {name=MU2_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 20 0 1 {name=l142 sig_type=std_logic lab=AVSS}
N 2800 50 2800 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 100 0 0 {name=MU2_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 100 0 1 {name=l143 sig_type=std_logic lab=AVSS}
N 2760 -140 2760 -60 {}
N 2760 -60 2760 20 {}
N 2760 20 2760 100 {}
C {lab_pin.sym} 2760 -160 0 0 {name=l144 sig_type=std_logic lab=IREF}
N 2760 -160 2760 -140 {}
N 2800 130 2800 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3070 -420 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3050 -420 0 0 {name=l145 sig_type=std_logic lab=GP[1]}
C {lab_pin.sym} 3090 -420 0 1 {name=l146 sig_type=std_logic lab=AVSS}
N 3090 -450 3090 -480 {}
C {lab_pin.sym} 3090 -480 0 1 {name=l147 sig_type=std_logic lab=OUTP}
N 3090 -390 3090 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3210 -420 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3190 -420 0 0 {name=l148 sig_type=std_logic lab=GN[1]}
C {lab_pin.sym} 3230 -420 0 1 {name=l149 sig_type=std_logic lab=AVSS}
N 3230 -450 3230 -480 {}
C {lab_pin.sym} 3230 -480 0 1 {name=l150 sig_type=std_logic lab=OUTN}
N 3230 -390 3230 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 -420 0 0 {name=MA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 -420 0 0 {name=l151 sig_type=std_logic lab=GA[1]}
C {lab_pin.sym} 3370 -420 0 1 {name=l152 sig_type=std_logic lab=AVSS}
N 3370 -450 3370 -480 {}
C {lab_pin.sym} 3370 -480 0 1 {name=l153 sig_type=std_logic lab=TA}
N 3370 -390 3370 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3490 -420 0 0 {name=MB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -420 0 0 {name=l154 sig_type=std_logic lab=GB[1]}
C {lab_pin.sym} 3510 -420 0 1 {name=l155 sig_type=std_logic lab=AVSS}
N 3510 -450 3510 -480 {}
C {lab_pin.sym} 3510 -480 0 1 {name=l156 sig_type=std_logic lab=TB}
N 3510 -390 3510 -340 {}
N 3090 -340 3230 -340 {}
N 3230 -340 3300 -340 {}
N 3300 -340 3370 -340 {}
N 3370 -340 3510 -340 {}
N 3300 -340 3300 -290 {}
C {lab_pin.sym} 3300 -340 0 1 {name=l157 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -260 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -260 0 0 {name=l158 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3300 -260 0 1 {name=l159 sig_type=std_logic lab=AVSS}
N 3300 -230 3300 -200 {}
C {lab_pin.sym} 3300 -200 0 1 {name=l160 sig_type=std_logic lab=Y1}
N 3300 -200 3300 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -140 0 0 {name=MU1_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 -140 0 1 {name=l161 sig_type=std_logic lab=AVSS}
N 3300 -110 3300 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -60 0 0 {name=MU1_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 -60 0 1 {name=l162 sig_type=std_logic lab=AVSS}
N 3300 -30 3300 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 20 0 0 {name=MU1_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 20 0 1 {name=l163 sig_type=std_logic lab=AVSS}
N 3300 50 3300 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 100 0 0 {name=MU1_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 100 0 1 {name=l164 sig_type=std_logic lab=AVSS}
N 3260 -140 3260 -60 {}
N 3260 -60 3260 20 {}
N 3260 20 3260 100 {}
C {lab_pin.sym} 3260 -160 0 0 {name=l165 sig_type=std_logic lab=IREF}
N 3260 -160 3260 -140 {}
N 3300 130 3300 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3570 -420 0 0 {name=MP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3550 -420 0 0 {name=l166 sig_type=std_logic lab=GP[0]}
C {lab_pin.sym} 3590 -420 0 1 {name=l167 sig_type=std_logic lab=AVSS}
N 3590 -450 3590 -480 {}
C {lab_pin.sym} 3590 -480 0 1 {name=l168 sig_type=std_logic lab=OUTP}
N 3590 -390 3590 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3710 -420 0 0 {name=MN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3690 -420 0 0 {name=l169 sig_type=std_logic lab=GN[0]}
C {lab_pin.sym} 3730 -420 0 1 {name=l170 sig_type=std_logic lab=AVSS}
N 3730 -450 3730 -480 {}
C {lab_pin.sym} 3730 -480 0 1 {name=l171 sig_type=std_logic lab=OUTN}
N 3730 -390 3730 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3850 -420 0 0 {name=MA0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3830 -420 0 0 {name=l172 sig_type=std_logic lab=GA[0]}
C {lab_pin.sym} 3870 -420 0 1 {name=l173 sig_type=std_logic lab=AVSS}
N 3870 -450 3870 -480 {}
C {lab_pin.sym} 3870 -480 0 1 {name=l174 sig_type=std_logic lab=TA}
N 3870 -390 3870 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3990 -420 0 0 {name=MB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 -420 0 0 {name=l175 sig_type=std_logic lab=GB[0]}
C {lab_pin.sym} 4010 -420 0 1 {name=l176 sig_type=std_logic lab=AVSS}
N 4010 -450 4010 -480 {}
C {lab_pin.sym} 4010 -480 0 1 {name=l177 sig_type=std_logic lab=TB}
N 4010 -390 4010 -340 {}
N 3590 -340 3730 -340 {}
N 3730 -340 3800 -340 {}
N 3800 -340 3870 -340 {}
N 3870 -340 4010 -340 {}
N 3800 -340 3800 -290 {}
C {lab_pin.sym} 3800 -340 0 1 {name=l178 sig_type=std_logic lab=X0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -260 0 0 {name=MC0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 -260 0 0 {name=l179 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3800 -260 0 1 {name=l180 sig_type=std_logic lab=AVSS}
N 3800 -230 3800 -200 {}
C {lab_pin.sym} 3800 -200 0 1 {name=l181 sig_type=std_logic lab=Y0}
N 3800 -200 3800 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -140 0 0 {name=MU0_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -140 0 1 {name=l182 sig_type=std_logic lab=AVSS}
N 3800 -110 3800 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -60 0 0 {name=MU0_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -60 0 1 {name=l183 sig_type=std_logic lab=AVSS}
N 3800 -30 3800 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 20 0 0 {name=MU0_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 20 0 1 {name=l184 sig_type=std_logic lab=AVSS}
N 3800 50 3800 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 100 0 0 {name=MU0_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 100 0 1 {name=l185 sig_type=std_logic lab=AVSS}
N 3760 -140 3760 -60 {}
N 3760 -60 3760 20 {}
N 3760 20 3760 100 {}
C {lab_pin.sym} 3760 -160 0 0 {name=l186 sig_type=std_logic lab=IREF}
N 3760 -160 3760 -140 {}
N 3800 130 3800 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4210 -420 0 0 {name=MPT l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4190 -420 0 0 {name=l187 sig_type=std_logic lab=GPT}
C {lab_pin.sym} 4230 -420 0 1 {name=l188 sig_type=std_logic lab=AVSS}
N 4230 -450 4230 -480 {}
C {lab_pin.sym} 4230 -480 0 1 {name=l189 sig_type=std_logic lab=DUMP}
N 4230 -390 4230 -340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4350 -420 0 0 {name=MAT l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4330 -420 0 0 {name=l190 sig_type=std_logic lab=GAT}
C {lab_pin.sym} 4370 -420 0 1 {name=l191 sig_type=std_logic lab=AVSS}
N 4370 -450 4370 -480 {}
C {lab_pin.sym} 4370 -480 0 1 {name=l192 sig_type=std_logic lab=TA}
N 4370 -390 4370 -340 {}
N 4230 -340 4300 -340 {}
N 4300 -340 4370 -340 {}
N 4300 -340 4300 -290 {}
C {lab_pin.sym} 4300 -340 0 1 {name=l193 sig_type=std_logic lab=XT}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 -260 0 0 {name=MCT l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -260 0 0 {name=l194 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 4300 -260 0 1 {name=l195 sig_type=std_logic lab=AVSS}
N 4300 -230 4300 -200 {}
C {lab_pin.sym} 4300 -200 0 1 {name=l196 sig_type=std_logic lab=YT}
N 4300 -200 4300 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 -140 0 0 {name=MUT_3 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -140 0 1 {name=l197 sig_type=std_logic lab=AVSS}
N 4300 -110 4300 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 -60 0 0 {name=MUT_2 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -60 0 1 {name=l198 sig_type=std_logic lab=AVSS}
N 4300 -30 4300 -10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 20 0 0 {name=MUT_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 20 0 1 {name=l199 sig_type=std_logic lab=AVSS}
N 4300 50 4300 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 100 0 0 {name=MUT_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 100 0 1 {name=l200 sig_type=std_logic lab=AVSS}
N 4260 -140 4260 -60 {}
N 4260 -60 4260 20 {}
N 4260 20 4260 100 {}
C {lab_pin.sym} 4260 -160 0 0 {name=l201 sig_type=std_logic lab=IREF}
N 4260 -160 4260 -140 {}
N 4300 130 4300 200 {}
T {terminating leg: 4 units, 1 uA} 4330 -100 0 0 0.18 0.18 {}
N 300 200 300 440 {}
C {lab_pin.sym} 300 440 0 1 {name=l202 sig_type=std_logic lab=AVSS}
N 800 200 800 440 {}
C {lab_pin.sym} 800 440 0 1 {name=l203 sig_type=std_logic lab=N1}
N 1300 200 1300 440 {}
C {lab_pin.sym} 1300 440 0 1 {name=l204 sig_type=std_logic lab=N2}
N 1800 200 1800 440 {}
C {lab_pin.sym} 1800 440 0 1 {name=l205 sig_type=std_logic lab=N3}
N 2300 200 2300 440 {}
C {lab_pin.sym} 2300 440 0 1 {name=l206 sig_type=std_logic lab=N4}
N 2800 200 2800 440 {}
C {lab_pin.sym} 2800 440 0 1 {name=l207 sig_type=std_logic lab=N5}
N 3300 200 3300 440 {}
C {lab_pin.sym} 3300 440 0 1 {name=l208 sig_type=std_logic lab=N6}
N 3800 200 3800 440 {}
C {lab_pin.sym} 3800 440 0 1 {name=l209 sig_type=std_logic lab=N7}
N 4300 200 4300 440 {}
C {lab_pin.sym} 4300 440 0 1 {name=l210 sig_type=std_logic lab=N7}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 280 0 0 {name=MS1_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 550 280 0 1 {name=l211 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 360 0 0 {name=MS1_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 550 360 0 1 {name=l212 sig_type=std_logic lab=AVSS}
N 550 310 550 330 {}
N 510 280 510 360 {}
C {lab_pin.sym} 510 260 0 0 {name=l213 sig_type=std_logic lab=IREF}
N 510 260 510 280 {}
N 550 250 550 200 {}
N 550 200 800 200 {}
N 550 390 550 440 {}
N 550 440 300 440 {}
T {series element: 2 units in series} 580 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 280 0 0 {name=MS2_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 280 0 1 {name=l214 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 360 0 0 {name=MS2_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 360 0 1 {name=l215 sig_type=std_logic lab=AVSS}
N 1050 310 1050 330 {}
N 1010 280 1010 360 {}
C {lab_pin.sym} 1010 260 0 0 {name=l216 sig_type=std_logic lab=IREF}
N 1010 260 1010 280 {}
N 1050 250 1050 200 {}
N 1050 200 1300 200 {}
N 1050 390 1050 440 {}
N 1050 440 800 440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 280 0 0 {name=MS3_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 280 0 1 {name=l217 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 360 0 0 {name=MS3_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 360 0 1 {name=l218 sig_type=std_logic lab=AVSS}
N 1550 310 1550 330 {}
N 1510 280 1510 360 {}
C {lab_pin.sym} 1510 260 0 0 {name=l219 sig_type=std_logic lab=IREF}
N 1510 260 1510 280 {}
N 1550 250 1550 200 {}
N 1550 200 1800 200 {}
N 1550 390 1550 440 {}
N 1550 440 1300 440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2030 280 0 0 {name=MS4_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 280 0 1 {name=l220 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2030 360 0 0 {name=MS4_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 360 0 1 {name=l221 sig_type=std_logic lab=AVSS}
N 2050 310 2050 330 {}
N 2010 280 2010 360 {}
C {lab_pin.sym} 2010 260 0 0 {name=l222 sig_type=std_logic lab=IREF}
N 2010 260 2010 280 {}
N 2050 250 2050 200 {}
N 2050 200 2300 200 {}
N 2050 390 2050 440 {}
N 2050 440 1800 440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2530 280 0 0 {name=MS5_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2550 280 0 1 {name=l223 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2530 360 0 0 {name=MS5_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2550 360 0 1 {name=l224 sig_type=std_logic lab=AVSS}
N 2550 310 2550 330 {}
N 2510 280 2510 360 {}
C {lab_pin.sym} 2510 260 0 0 {name=l225 sig_type=std_logic lab=IREF}
N 2510 260 2510 280 {}
N 2550 250 2550 200 {}
N 2550 200 2800 200 {}
N 2550 390 2550 440 {}
N 2550 440 2300 440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3030 280 0 0 {name=MS6_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3050 280 0 1 {name=l226 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3030 360 0 0 {name=MS6_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3050 360 0 1 {name=l227 sig_type=std_logic lab=AVSS}
N 3050 310 3050 330 {}
N 3010 280 3010 360 {}
C {lab_pin.sym} 3010 260 0 0 {name=l228 sig_type=std_logic lab=IREF}
N 3010 260 3010 280 {}
N 3050 250 3050 200 {}
N 3050 200 3300 200 {}
N 3050 390 3050 440 {}
N 3050 440 2800 440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3530 280 0 0 {name=MS7_1 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3550 280 0 1 {name=l229 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3530 360 0 0 {name=MS7_0 l=3.45u w=288u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3550 360 0 1 {name=l230 sig_type=std_logic lab=AVSS}
N 3550 310 3550 330 {}
N 3510 280 3510 360 {}
C {lab_pin.sym} 3510 260 0 0 {name=l231 sig_type=std_logic lab=IREF}
N 3510 260 3510 280 {}
N 3550 250 3550 200 {}
N 3550 200 3800 200 {}
N 3550 390 3550 440 {}
N 3550 440 3300 440 {}
N 3800 440 4300 440 {}
