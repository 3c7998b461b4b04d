v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_drv: switch driver of one ladder leg (blom-ladder). Ports: AVDD AVSS DVDD DVSS ENA ENAB VSWH D TA TB GP GN GA GB.} -700 -560 0 0 0.2 0.2 {}
T {Logic: GN = D & !TA & !TB, GP = !D & !TA & !TB, GA = TA, GB = TB. Static current 0 (leakage only).} -700 -535 0 0 0.2 0.2 {}
T {Two latches on AVDD (N for GN, P for GP), set from DVDD through hv NMOS; the output stages alone sit on VSWH.} -700 -510 0 0 0.2 0.2 {}
T {Make-before-break by interlock: a latch is reset only by the other latch's first buffer node (NA resets P, PA resets N),} -700 -485 0 0 0.2 0.2 {}
T {so a gate falls only after the other gate of the pair has started to rise; the rising gate is at VSWH before the falling one leaves it.} -700 -460 0 0 0.2 0.2 {}
T {One size: drawn once, with the MSB leg's output stages (its switches are 64 um wide), and placed under each of the nine legs,} -700 -435 0 0 0.2 0.2 {}
T {so every gate line has the same driver and length (architecture, The drawn macro).} -700 -410 0 0 0.2 0.2 {}
C {iopin.sym} -700 -360 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -700 -340 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -800 -360 0 0 {name=p12 lab=DVSS}
C {iopin.sym} -800 -340 0 0 {name=p13 lab=ENA}
C {iopin.sym} -800 -320 0 0 {name=p14 lab=ENAB}
C {iopin.sym} -700 -300 0 0 {name=p4 lab=VSWH}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=D}
C {iopin.sym} -700 -260 0 0 {name=p6 lab=TA}
C {iopin.sym} -700 -240 0 0 {name=p7 lab=TB}
C {iopin.sym} -700 -220 0 0 {name=p8 lab=GP}
C {iopin.sym} -700 -200 0 0 {name=p9 lab=GN}
C {iopin.sym} -700 -180 0 0 {name=p10 lab=GA}
C {iopin.sym} -700 -160 0 0 {name=p11 lab=GB}
T {DVDD input buffer (lv) on DVDDG, DVDD through the header MH, returned to DVSS, the logic ground (NMOS bodies on the substrate, AVSS). D2 sets latch N (D up), DB sets latch P (D down).} -420 -230 0 0 0.15 0.15 {}
T {MI1P 4.05u against MI1N 3u: DB rises as late after D falls as D2 rises after D rises (two stages), so D up and D down} -420 -210 0 0 0.15 0.15 {}
T {reach the latches together. All four at three times the first cut's widths (MI2P 6u, MI2N 3u): the drawn routes put} -420 -195 0 0 0.15 0.15 {}
T {about 10 fF on DB and on D2, and the one stage between their paths then moved with the corner (glitch row).} -420 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -120 0 0 {name=MI1P l=0.13u w=4.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -150 0 1 {name=l1 sig_type=std_logic lab=DVDDG}
C {lab_pin.sym} -280 -120 0 1 {name=l2 sig_type=std_logic lab=DVDDG}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -20 0 0 {name=MI1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 10 0 1 {name=l3 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} -280 -20 0 1 {name=l4 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -400 -70 0 0 {name=l5 sig_type=std_logic lab=D}
N -400 -70 -320 -70 {}
N -320 -120 -320 -70 {}
N -320 -70 -320 -20 {}
N -280 -90 -280 -70 {}
N -280 -70 -280 -50 {}
N -280 -70 -230 -70 {}
N -230 -70 -180 -70 {}
C {lab_pin.sym} -230 -70 0 1 {name=l6 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -120 0 0 {name=MI2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -150 0 1 {name=l7 sig_type=std_logic lab=DVDDG}
C {lab_pin.sym} -140 -120 0 1 {name=l8 sig_type=std_logic lab=DVDDG}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -20 0 0 {name=MI2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 10 0 1 {name=l9 sig_type=std_logic lab=DVSS}
C {lab_pin.sym} -140 -20 0 1 {name=l10 sig_type=std_logic lab=AVSS}
N -180 -120 -180 -70 {}
N -180 -70 -180 -20 {}
N -140 -90 -140 -70 {}
N -140 -70 -140 -50 {}
N -140 -70 -60 -70 {}
C {lab_pin.sym} -60 -70 0 1 {name=l11 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -140 0 0 {name=MN8 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -140 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -140 0 1 {name=MN7 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 0 {name=l14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 -140 0 0 {name=l15 sig_type=std_logic lab=AVDD}
N 380 -140 360 -140 {}
N 360 -140 360 -95 {}
N 360 -95 540 -95 {}
N 580 -140 600 -140 {}
N 600 -140 600 -80 {}
N 600 -80 420 -80 {}
N 420 -110 420 -80 {}
N 420 -80 420 -60 {}
N 420 -60 420 -30 {}
N 420 -60 320 -60 {}
N 320 -60 220 -60 {}
N 320 -60 320 -30 {}
N 220 -60 220 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 0 0 1 {name=l17 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=PA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=AH}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l22 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 0 0 1 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 180 0 0 0 {name=l24 sig_type=std_logic lab=BH}
C {lab_pin.sym} 420 -60 0 1 {name=l25 sig_type=std_logic lab=NY}
N 540 -110 540 -95 {}
N 540 -95 540 -70 {}
N 540 -70 540 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 1 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l26 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 0 0 1 {name=l27 sig_type=std_logic lab=D2}
N 540 30 540 60 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 90 0 1 {name=MN2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l28 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 90 0 1 {name=l29 sig_type=std_logic lab=AL}
N 540 120 540 150 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 180 0 1 {name=MN3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l30 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 180 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 180 0 1 {name=l32 sig_type=std_logic lab=BL}
N 540 -70 640 -70 {}
N 640 -70 700 -70 {}
C {lab_pin.sym} 640 -70 0 1 {name=l33 sig_type=std_logic lab=NX}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -120 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -150 0 1 {name=l34 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 -120 0 1 {name=l35 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -20 0 0 {name=MNA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 10 0 1 {name=l36 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 -20 0 1 {name=l37 sig_type=std_logic lab=AVSS}
N 700 -120 700 -70 {}
N 700 -70 700 -20 {}
N 740 -90 740 -70 {}
N 740 -70 740 -50 {}
N 740 -70 790 -70 {}
N 790 -70 840 -70 {}
C {lab_pin.sym} 790 -70 0 1 {name=l38 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -120 0 0 {name=MNB1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -150 0 1 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 -120 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -20 0 0 {name=MNB2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 10 0 1 {name=l41 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 880 -20 0 1 {name=l42 sig_type=std_logic lab=AVSS}
N 840 -120 840 -70 {}
N 840 -70 840 -20 {}
N 880 -90 880 -70 {}
N 880 -70 880 -50 {}
N 880 -70 930 -70 {}
N 930 -70 980 -70 {}
C {lab_pin.sym} 930 -70 0 1 {name=l43 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -120 0 0 {name=MON1 l=0.45u w=10.25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l44 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 1020 -120 0 1 {name=l45 sig_type=std_logic lab=VSWH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -20 0 0 {name=MON2 l=0.45u w=2.56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l46 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1020 -20 0 1 {name=l47 sig_type=std_logic lab=AVSS}
N 980 -120 980 -70 {}
N 980 -70 980 -20 {}
N 1020 -90 1020 -70 {}
N 1020 -70 1020 -50 {}
N 1020 -70 1120 -70 {}
C {lab_pin.sym} 1120 -70 0 1 {name=l48 sig_type=std_logic lab=GN}
T {latch N: NX low = GN on} 200 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 360 0 0 {name=MP8 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 360 0 1 {name=l50 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 360 0 1 {name=MP7 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 360 0 0 {name=l52 sig_type=std_logic lab=AVDD}
N 380 360 360 360 {}
N 360 360 360 405 {}
N 360 405 540 405 {}
N 580 360 600 360 {}
N 600 360 600 420 {}
N 600 420 420 420 {}
N 420 390 420 420 {}
N 420 420 420 440 {}
N 420 440 420 470 {}
N 420 440 320 440 {}
N 320 440 220 440 {}
N 320 440 320 470 {}
N 220 440 220 470 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l53 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 500 0 1 {name=l54 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 380 500 0 0 {name=l55 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MP5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l56 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 320 500 0 1 {name=l57 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 280 500 0 0 {name=l58 sig_type=std_logic lab=AH}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MP6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l59 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 500 0 1 {name=l60 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 180 500 0 0 {name=l61 sig_type=std_logic lab=BH}
C {lab_pin.sym} 420 440 0 1 {name=l62 sig_type=std_logic lab=PY}
N 540 390 540 405 {}
N 540 405 540 430 {}
N 540 430 540 470 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 500 0 1 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 500 0 0 {name=l63 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 500 0 1 {name=l64 sig_type=std_logic lab=DB}
N 540 530 540 560 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 590 0 1 {name=MP2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 0 {name=l65 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 590 0 1 {name=l66 sig_type=std_logic lab=AL}
N 540 620 540 650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 680 0 1 {name=MP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l67 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 680 0 0 {name=l68 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 680 0 1 {name=l69 sig_type=std_logic lab=BL}
N 540 430 640 430 {}
N 640 430 700 430 {}
C {lab_pin.sym} 640 430 0 1 {name=l70 sig_type=std_logic lab=PX}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 380 0 0 {name=MPA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 380 0 1 {name=l72 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MPA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l73 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 480 0 1 {name=l74 sig_type=std_logic lab=AVSS}
N 700 380 700 430 {}
N 700 430 700 480 {}
N 740 410 740 430 {}
N 740 430 740 450 {}
N 740 430 790 430 {}
N 790 430 840 430 {}
C {lab_pin.sym} 790 430 0 1 {name=l75 sig_type=std_logic lab=PA}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 380 0 0 {name=MPB1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 350 0 1 {name=l76 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 380 0 1 {name=l77 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 480 0 0 {name=MPB2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 510 0 1 {name=l78 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 880 480 0 1 {name=l79 sig_type=std_logic lab=AVSS}
N 840 380 840 430 {}
N 840 430 840 480 {}
N 880 410 880 430 {}
N 880 430 880 450 {}
N 880 430 930 430 {}
N 930 430 980 430 {}
C {lab_pin.sym} 930 430 0 1 {name=l80 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 380 0 0 {name=MOP1 l=0.45u w=10.25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l81 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 1020 380 0 1 {name=l82 sig_type=std_logic lab=VSWH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 480 0 0 {name=MOP2 l=0.45u w=2.56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l83 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1020 480 0 1 {name=l84 sig_type=std_logic lab=AVSS}
N 980 380 980 430 {}
N 980 430 980 480 {}
N 1020 410 1020 430 {}
N 1020 430 1020 450 {}
N 1020 430 1120 430 {}
C {lab_pin.sym} 1120 430 0 1 {name=l85 sig_type=std_logic lab=GP}
T {latch P: PX low = GP on} 200 270 0 0 0.18 0.18 {}
T {MN4 1u (interlock, gate PA): resets N once GP has started up;} 20 60 0 0 0.15 0.15 {}
T {MN5, MN6 0.5u: TA or TB resets N.} 20 75 0 0 0.15 0.15 {}
T {MN1 4u (set, gate at DVDD level) beats MN7 0.3u/1.5u six times over at slow} 640 40 0 0 0.15 0.15 {}
T {(1.08 V, ss, -40 C). MN2, MN3 3u, gates at AVDD level: open unless TA or TB.} 640 55 0 0 0.15 0.15 {}
T {MN7, MN8 0.3u/1.5u: a weak cross pair; MN7 paces NX's rise, so GN falls late.} 640 70 0 0 0.15 0.15 {}
T {MNA1/MNA2 2u/1u: a light load on NX. MNB1/MNB2 8u/4u: strong, so its delay} 640 85 0 0 0.15 0.15 {}
T {hardly changes with the output stage it drives.} 640 100 0 0 0.15 0.15 {}
T {MON1 10.25u (two fingers), MON2 2.56u: the MSB leg's stage, (64 + 18)/8 and /32 um, one size for all nine} 640 125 0 0 0.15 0.15 {}
T {legs. Twice MON1 brought the glitch at fast from 11.6 to 6.8 pV*s, but its edges into the light legs' gates} 640 140 0 0 0.15 0.15 {}
T {stopped a third of the dnl runs with 'timestep too small' (docs/failures.md F58).} 640 155 0 0 0.15 0.15 {}
T {MSB leg at typ: GN rises (10-90 %) in 0.19 ns and falls in 0.15 ns; the interlock, not a weak} 640 170 0 0 0.15 0.15 {}
T {pull-down, sets the crossing: the rising gate is at VSWH about 1.3 ns before the falling one leaves it.} 640 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 960 0 0 {name=MTA4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l86 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 960 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 960 0 1 {name=MTA3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l88 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 960 0 0 {name=l89 sig_type=std_logic lab=AVDD}
N 380 960 360 960 {}
N 360 960 360 1010 {}
N 360 1010 540 1010 {}
N 580 960 600 960 {}
N 600 960 600 1020 {}
N 600 1020 420 1020 {}
N 420 990 420 1020 {}
N 420 1020 420 1040 {}
N 420 1040 420 1070 {}
N 420 1040 360 1040 {}
C {lab_pin.sym} 360 1040 0 0 {name=l90 sig_type=std_logic lab=AH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MTA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l91 sig_type=std_logic lab=TA}
C {lab_pin.sym} 420 1100 0 1 {name=l92 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 380 1100 0 0 {name=l93 sig_type=std_logic lab=DVDD}
N 540 990 540 1010 {}
N 540 1010 540 1040 {}
N 540 1040 540 1070 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1100 0 1 {name=MTA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l94 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 1100 0 0 {name=l95 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 1100 0 1 {name=l96 sig_type=std_logic lab=TA}
N 540 1040 650 1040 {}
N 650 1040 700 1040 {}
C {lab_pin.sym} 650 1040 0 1 {name=l97 sig_type=std_logic lab=AL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 990 0 0 {name=MOTA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 960 0 1 {name=l98 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 740 990 0 1 {name=l99 sig_type=std_logic lab=VSWH}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1090 0 0 {name=MOTA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1120 0 1 {name=l100 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 1090 0 1 {name=l101 sig_type=std_logic lab=AVSS}
N 700 990 700 1040 {}
N 700 1040 700 1090 {}
N 740 1020 740 1040 {}
N 740 1040 740 1060 {}
N 740 1040 840 1040 {}
C {lab_pin.sym} 840 1040 0 1 {name=l102 sig_type=std_logic lab=GA}
T {test latch A: AL low, AH high = TA; GA = TA} 200 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1360 0 0 {name=MTB4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l103 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1360 0 1 {name=l104 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1360 0 1 {name=MTB3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1330 0 0 {name=l105 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 1360 0 0 {name=l106 sig_type=std_logic lab=AVDD}
N 380 1360 360 1360 {}
N 360 1360 360 1410 {}
N 360 1410 540 1410 {}
N 580 1360 600 1360 {}
N 600 1360 600 1420 {}
N 600 1420 420 1420 {}
N 420 1390 420 1420 {}
N 420 1420 420 1440 {}
N 420 1440 420 1470 {}
N 420 1440 360 1440 {}
C {lab_pin.sym} 360 1440 0 0 {name=l107 sig_type=std_logic lab=BH}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MTB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l108 sig_type=std_logic lab=TB}
C {lab_pin.sym} 420 1500 0 1 {name=l109 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 380 1500 0 0 {name=l110 sig_type=std_logic lab=DVDD}
N 540 1390 540 1410 {}
N 540 1410 540 1440 {}
N 540 1440 540 1470 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1500 0 1 {name=MTB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l111 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 1500 0 0 {name=l112 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 1500 0 1 {name=l113 sig_type=std_logic lab=TB}
N 540 1440 650 1440 {}
N 650 1440 700 1440 {}
C {lab_pin.sym} 650 1440 0 1 {name=l114 sig_type=std_logic lab=BL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1390 0 0 {name=MOTB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1360 0 1 {name=l115 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 740 1390 0 1 {name=l116 sig_type=std_logic lab=VSWH}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1490 0 0 {name=MOTB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1520 0 1 {name=l117 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 1490 0 1 {name=l118 sig_type=std_logic lab=AVSS}
N 700 1390 700 1440 {}
N 700 1440 700 1490 {}
N 740 1420 740 1440 {}
N 740 1440 740 1460 {}
N 740 1440 840 1440 {}
C {lab_pin.sym} 840 1440 0 1 {name=l119 sig_type=std_logic lab=GB}
T {test latch B: BL low, BH high = TB; GB = TB} 200 1260 0 0 0.18 0.18 {}
T {MTA1 1u pulls AL when TA is high; MTA2 1u, gate at DVDD,} 620 1130 0 0 0.15 0.15 {}
T {source at TA, pulls AH when TA is low (no inverter needed).} 620 1145 0 0 0.15 0.15 {}
T {MTA3, MTA4 0.3u/1u: weak, the pull-downs win at slow.} 620 1160 0 0 0.15 0.15 {}
T {GA, GB: 2u/1u; the self-test slots are slow.} 620 1175 0 0 0.15 0.15 {}
T {Power-down (EN low: ENA at AVSS, ENAB at AVDD). The lv input buffer would leak about 17 nA a driver at ff, 1.32 V, 105 C
(the off devices and the on devices' gate tunnelling), past the macro's 0.1 uA DVDD limit with nine drivers, so it is power-gated:
MH, an hv NMOS header whose gate ENA sits at AVDD in operation (Vgs about 1.9 V at slow: it passes the whole DVDD, about 0.3 kOhm),
cuts DVDD off in power-down; MCB and MC2 then clamp DB and D2 to DVSS, so neither latch's set device is left on a floating gate,
and MRN and MRP reset both latches (NX, PX high: GN, GP off), so no latch node rests midway: with both set devices off and no
reset, the operating point found NX = PX = 1.5 V and the AVDD inverters after them drew 2 mA. In operation the four are off
(Vgs = 0), and each buffer node and each latch carries one, so D up and D down stay matched.} -700 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 330 0 0 {name=MH l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 300 0 1 {name=l301 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -320 330 0 0 {name=l302 sig_type=std_logic lab=ENA}
C {lab_pin.sym} -280 330 0 1 {name=l303 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -280 360 0 1 {name=l304 sig_type=std_logic lab=DVDDG}
T {MH 10u/0.45u} -260 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 330 0 0 {name=MCB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 300 0 1 {name=l305 sig_type=std_logic lab=DB}
C {lab_pin.sym} -170 330 0 0 {name=l306 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} -130 330 0 1 {name=l307 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -130 360 0 1 {name=l308 sig_type=std_logic lab=DVSS}
T {MCB 0.5u/0.45u} -110 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 330 0 0 {name=MC2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l309 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 330 0 0 {name=l310 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 20 330 0 1 {name=l311 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 360 0 1 {name=l312 sig_type=std_logic lab=DVSS}
T {MC2 0.5u/0.45u} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 330 0 0 {name=MRN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 300 0 1 {name=l313 sig_type=std_logic lab=NY}
C {lab_pin.sym} 130 330 0 0 {name=l314 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 170 330 0 1 {name=l315 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 170 360 0 1 {name=l316 sig_type=std_logic lab=AVSS}
T {MRN 0.5u/0.45u} 190 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 330 0 0 {name=MRP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l317 sig_type=std_logic lab=PY}
C {lab_pin.sym} 280 330 0 0 {name=l318 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 320 330 0 1 {name=l319 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 320 360 0 1 {name=l320 sig_type=std_logic lab=AVSS}
T {MRP 0.5u/0.45u} 340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -450 330 0 0 {name=CDG model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -450 300 0 1 {name=l321 sig_type=std_logic lab=DVDDG}
C {lab_pin.sym} -450 360 0 1 {name=l322 sig_type=std_logic lab=DVSS}
T {CDG: MIM 14 um x 14 um, about 280 fF,
the gated rail's decoupling: it holds
DVDDG through an edge's charge (about
12 fC with the first cut's buffer, three
times that at its present widths, which
took 8 um x 8 um to 14), and without it the rail had
almost no capacitance and ngspice
stopped with 'timestep too small'
at input edges (docs/failures.md F48)} -640 390 0 0 0.15 0.15 {}
