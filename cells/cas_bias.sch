v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cas_bias: wide-swing cascode bias (VCAS) and the switch-gate level VSWH (blom-ladder).} -400 -560 0 0 0.2 0.2 {}
T {VCAS = VGS(ladder replica) + VGS(cascode replica): the legs' drains sit at about the} -400 -540 0 0 0.2 0.2 {}
T {replica's VGS (~1.0 V typ), above the ladder's Vdsat by ~0.4 V, tracking the ladder's Vov.} -400 -520 0 0 0.2 0.2 {}
T {VSWH: a low-impedance supply for the nine drivers' output stages (architecture, cas_bias; DR14).
Reference VRS = the replica stack (MB2, MR2, the VCAS stack's copy) plus 8 uA x 50 kOhm rppd (0.4 V, fixed: I ~ VREF/Rset).
Error amplifier MI1/MI2 with the mirror ML1/ML2 and RA drives the PMOS pass device MPS; MBL bleeds 24 uA so MPS
always has gm. The reservoir (MCR + CR, ~164 pF) supplies the fast charge of a code step (at 127 -> 128, about 0.66 pC
through the drivers within ~2 ns: the switch gates and their lines); the loop (crossover ~5 MHz) restores VSWH. Dominant pole: VSWH.
VSWH (the pass device's drain) and FB (the error amplifier's feedback gate) are two pins, joined at the top level
through the 0 V source that the stability bench opens: the loop's break point (design review, DR16).} -400 -490 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -275 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -400 -250 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -225 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSWH}
C {iopin.sym} -400 -175 0 0 {name=p6 lab=ENA}
C {iopin.sym} -400 -150 0 0 {name=p7 lab=ENAB}
C {iopin.sym} -400 -125 0 0 {name=p8 lab=FB}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 100 0 1 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l1 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -80 100 0 0 {name=l2 sig_type=std_logic lab=AVSS}
N -80 70 -80 40 {}
N -80 40 -20 40 {}
N -20 40 -20 100 {}
N -40 100 80 100 {}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
T {input diode for IBIAS (8 uA from vi_conv)} -240 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l4 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 120 100 0 1 {name=l5 sig_type=std_logic lab=AVSS}
T {1:1 copy, sinks 8 uA from the PMOS diode} 40 190 0 0 0.15 0.15 {}
N 120 70 120 -100 {}
N 120 -100 120 -170 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MP0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 -200 0 1 {name=l7 sig_type=std_logic lab=AVDD}
N 80 -200 60 -200 {}
N 60 -200 60 -100 {}
N 60 -100 120 -100 {}
C {lab_pin.sym} 60 -100 0 0 {name=l8 sig_type=std_logic lab=PB}
T {PMOS diode; long L for output resistance (AVDD ripple)} 140 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 520 -230 0 1 {name=l10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 520 -200 0 1 {name=l11 sig_type=std_logic lab=AVDD}
T {8 uA into the VCAS stack} 560 -210 0 0 0.15 0.15 {}
N 520 -170 520 -100 {}
N 520 -100 520 -40 {}
N 520 -40 520 -20 {}
N 520 -100 400 -100 {}
C {lab_pin.sym} 400 -100 0 0 {name=l12 sig_type=std_logic lab=VCAS}
C {sg13g2_pr/cap_cmim.sym} 400 -70 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -40 0 0 {name=l13 sig_type=std_logic lab=AVSS}
T {~1.4 pF MIM on VCAS} 240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 10 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l14 sig_type=std_logic lab=AVSS}
N 480 10 460 10 {}
N 460 10 460 -40 {}
N 460 -40 520 -40 {}
T {cascode replica: 8 uA at the legs' cascode density (2 uA per um at L 1 um)} 560 0 0 0 0.15 0.15 {}
N 520 40 520 55 {}
N 520 55 520 70 {}
C {lab_pin.sym} 520 55 0 1 {name=l15 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MR l=9.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 520 100 0 1 {name=l17 sig_type=std_logic lab=AVSS}
N 480 100 460 100 {}
N 460 100 460 55 {}
N 460 55 520 55 {}
T {ladder replica at half the unit's density: sets the legs' drain voltage} 560 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1120 -230 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {MP2: one unit of the PB mirror,
8 uA into the reference branch} 1160 -230 0 0 0.15 0.15 {}
N 1120 -170 1120 -100 {}
N 1120 -100 1120 -70 {}
C {sg13g2_pr/rppd.sym} 1120 -40 0 0 {name=RS w=1e-6 l=190e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
N 1120 -10 1120 20 {}
N 1120 20 1120 40 {}
C {lab_pin.sym} 1120 20 0 1 {name=l21 sig_type=std_logic lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 70 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l22 sig_type=std_logic lab=AVSS}
N 1080 70 1060 70 {}
N 1060 70 1060 20 {}
N 1060 20 1120 20 {}
N 1120 100 1120 115 {}
N 1120 115 1120 130 {}
C {lab_pin.sym} 1120 115 0 1 {name=l23 sig_type=std_logic lab=VR2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 160 0 0 {name=MR2 l=9.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l24 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 160 0 1 {name=l25 sig_type=std_logic lab=AVSS}
N 1080 160 1060 160 {}
N 1060 160 1060 115 {}
N 1060 115 1120 115 {}
T {Reference VRS (2.46 V typ, 2.58 V slow, 2.33 V fast):
MB2 and MR2 copy MB and MR (same sizes, same 8 uA),
so VS tracks VCAS; RS (rppd, w 1 um, l 190 um, 50 kOhm)
adds 8 uA x 50 kOhm = 0.4 V, the first cut's shift
(40 uA x 10 kOhm) at a fifth of the current. Its value
times the current is fixed over corners (one rppd family).
CF (MIM 25 um x 25 um, ~0.9 pF) filters VRS (pole
~3 MHz with RS) against AVDD ripple through MP2 and the
error amplifier's kick-back.} 1000 240 0 0 0.15 0.15 {}
N 1120 -100 1240 -100 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -70 0 0 {name=CF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -40 0 1 {name=l26 sig_type=std_logic lab=AVSS}
N 1240 -100 1400 -100 {}
C {lab_pin.sym} 1400 -100 0 1 {name=l27 sig_type=std_logic lab=VRS}
N 1400 -100 1400 0 {}
N 1400 0 1680 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MI2 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l28 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 1 {name=MI1 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 0 0 0 {name=l29 sig_type=std_logic lab=AVSS}
N 1720 30 1720 60 {}
N 1900 30 1900 60 {}
N 1720 60 1810 60 {}
N 1810 60 1900 60 {}
N 1810 60 1810 90 {}
C {lab_pin.sym} 1810 60 0 1 {name=l30 sig_type=std_logic lab=TL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1790 120 0 0 {name=MT l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 120 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1810 150 0 1 {name=l32 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1810 120 0 1 {name=l33 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -200 0 1 {name=ML2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l34 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1720 -200 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -200 0 0 {name=ML1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 1 {name=l36 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 -200 0 1 {name=l37 sig_type=std_logic lab=AVDD}
N 1760 -200 1860 -200 {}
N 1900 -170 1900 -150 {}
N 1900 -150 1900 -100 {}
N 1900 -100 1900 -30 {}
N 1900 -150 1820 -150 {}
N 1820 -150 1820 -200 {}
C {lab_pin.sym} 1900 -100 0 1 {name=l38 sig_type=std_logic lab=D1}
N 1720 -170 1720 -100 {}
N 1720 -100 1720 -30 {}
C {sg13g2_pr/rppd.sym} 1810 -100 1 0 {name=RA w=0.5e-6 l=770e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
N 1720 -100 1780 -100 {}
N 1840 -100 1900 -100 {}
N 1720 -100 1660 -100 {}
C {lab_pin.sym} 1660 -100 0 0 {name=l39 sig_type=std_logic lab=PG}
N 1660 -100 1660 -280 {}
N 1660 -280 2180 -280 {}
N 2180 -280 2180 -200 {}
T {Error amplifier. MT: 4 units of M0, 32 uA tail. MI1/MI2 (40u/1u):
wide for gm near weak inversion; inputs at VSWH/VRS, the tail at ~1.45 V
keeps 0.6 V (slow) to 1.5 V (fast) across the pair. ML1/ML2 (10u/0.45u):
the mirror at MPS's current density, so PG sits at D1 and RA carries no
DC current (VSWH - VRS < 1 mV). RA (rppd, w 0.5 um, l 770 um, ~400 kOhm)
sets the gain, gm(MI) x RA / 2 ~ 50, and with MPS's gate the pole at PG,
kept above the loop's crossover: phase margin 73 degrees at typ, slow
and fast (whole macro, loop opened at Vfb). A higher RA moves the crossover up and the margin down.} 1580 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MPS l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2220 -200 0 1 {name=l41 sig_type=std_logic lab=AVDD}
T {MPS pass device (16u/0.45u): short L for gm over gate
capacitance (the PG pole); Vdsat ~0.16 V at 24 uA
leaves it saturated at slow (AVDD - VSWH = 0.42 V)} 2260 -250 0 0 0.15 0.15 {}
N 2220 -170 2220 -60 {}
N 2220 -60 2220 40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 70 0 0 {name=MBL l=2u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 70 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2220 100 0 1 {name=l43 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2220 70 0 1 {name=l44 sig_type=std_logic lab=AVSS}
T {MBL bleed: 3 units of M0, 24 uA. The drivers draw
no static current, so this keeps MPS conducting
(gm ~0.2 mS) and sets the loop's crossover} 2060 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2030 0 0 0 {name=l45b sig_type=std_logic lab=VSWH}
N 1970 0 1940 0 {}
C {lab_pin.sym} 1970 0 0 1 {name=l45 sig_type=std_logic lab=FB}
N 2030 0 2060 0 {}
N 2060 0 2060 -60 {}
N 2060 -60 2220 -60 {}
T {FB and VSWH: two pins,
the loop's break point
(joined at the top level)} 1960 -50 0 0 0.15 0.15 {}
N 2220 -60 2360 -60 {}
N 2360 -60 2360 30 {}
N 2360 30 2380 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 30 0 0 {name=MCR l=5u w=200u ng=20 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 0 0 1 {name=l46 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2420 30 0 1 {name=l47 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2420 60 0 1 {name=l48 sig_type=std_logic lab=AVSS}
T {MCR reservoir: hv NMOS gate capacitance, 30 units of
200u x 5u (20 fingers of 10u x 5u), 30,000 um2, ~132 pF
at VSWH (4.4 fF/um2, inverted). L 5 um keeps the channel's
RC (estimate ~0.1 ns) well below the ~1 ns of the step's charge.
Sized with CR for the measured step charge: a 127 -> 128 step
draws about 0.66 pC through the drivers (switch gates and
their lines; the drivers' latches sit on AVDD); with the one-size
driver (MSB stage on all nine legs) 22 units drooped 10.2..11 mV,
30 units 8.9 mV at fast (limit 10 mV; docs/failures.md F62)} 2360 100 0 0 0.15 0.15 {}
N 2360 -60 2500 -60 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -30 0 0 {name=CR model=cap_cmim w=74e-6 l=74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2500 0 0 1 {name=l49 sig_type=std_logic lab=AVSS}
T {CR: MIM over MCR (4 x 74 um x 74 um, ~32 pF),
the same footprint} 2540 -30 0 0 0.15 0.15 {}
N 2500 -60 2600 -60 {}
C {lab_pin.sym} 2600 -60 0 1 {name=l50 sig_type=std_logic lab=VSWH}
T {Power-down (EN low: ENA at AVSS, ENAB at AVDD; architecture, Power-down (EN)). IBIAS stops, so every mirror here
stops; MPGU holds the pass device's gate PG at AVDD (with the error amplifier's tail off PG would float, and MPS
would feed the VSWH pull-down), MPBU holds PB at AVDD (its mirrors fully off, not at a leaking threshold), and
MVCD and MVSD pull VCAS and VSWH to AVSS: the ladder's cascodes and, through the drivers' output stages on VSWH,
every switch gate go to AVSS. In operation all four are off (Vgs = 0).} -400 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 600 0 0 {name=MPGU l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -280 600 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -320 600 0 0 {name=l53 sig_type=std_logic lab=ENA}
N -280 630 -280 660 {}
C {lab_pin.sym} -280 660 0 1 {name=l54 sig_type=std_logic lab=PG}
T {MPGU 1u/0.45u: PG to AVDD,
MPS off} -240 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPBU l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 600 0 1 {name=l56 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 600 0 0 {name=l57 sig_type=std_logic lab=ENA}
N 20 630 20 660 {}
C {lab_pin.sym} 20 660 0 1 {name=l58 sig_type=std_logic lab=PB}
T {MPBU 1u/0.45u: PB to AVDD,
MP0..MP2 off} 60 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 630 0 0 {name=MVCD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 600 0 1 {name=l59 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 280 630 0 0 {name=l60 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 320 630 0 1 {name=l61 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 320 660 0 1 {name=l62 sig_type=std_logic lab=AVSS}
T {MVCD 1u/0.45u: VCAS to AVSS} 360 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 630 0 0 {name=MVSD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 600 0 1 {name=l63 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 580 630 0 0 {name=l64 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 620 630 0 1 {name=l65 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 660 0 1 {name=l66 sig_type=std_logic lab=AVSS}
T {MVSD 2u/0.45u: VSWH and its
164 pF reservoir to AVSS} 660 680 0 0 0.15 0.15 {}
