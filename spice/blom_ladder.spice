* blom-ladder: top level of the 8-bit W-2W current-steering DAC macro (hand-written).
* Leaves (xschem schematics, netlisted into build/netlist): vi_conv cas_bias ladder_core
* sw_drv st_comp out_load en_ctl. The self-test sequencer st_seq is logic outside this netlist:
* its outputs drive TA7..TA0, TB7..TB0, TT, THS and STB, and it reads CMP.
* Code bit j = 1 steers leg j (2^j uA) into OUTN: Vp - Vn = 2 kOhm x (2 code - 255) uA.
* The terminating unit (1 uA) goes to DUMP, returned to AVDD, or in the self-test to TA.
* EN (DVDD logic, high = on): low powers the macro down (architecture, Power-down (EN)): en_ctl
* shifts it to ENA/ENAB on AVDD, which stop vi_conv's mirrors (IREF, IBIAS, ITH), pull the
* ladder's gate line to AVSS, and pull VCAS and VSWH (so every switch gate) to AVSS.
* Grounds: AVSS is the analog ground and the substrate; DVSS is the logic ground, to which every
* DVDD gate (sw_drv's and st_comp's input and output logic, en_ctl's inverters) returns.
.subckt blom_ladder AVDD AVSS DVDD DVSS VREF EN D7 D6 D5 D4 D3 D2 D1 D0
+ TA7 TA6 TA5 TA4 TA3 TA2 TA1 TA0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 TT THS STB OUTP OUTN CMP
* bias: VREF / Rset -> IREF (32 uA, the ladder's reference diode), IBIAS (8 uA), ITH (4 uA)
xen AVDD AVSS DVDD DVSS EN ENA ENAB en_ctl
xvi AVDD AVSS VREF IREFV IBIASV ITHV ENA ENAB VX VXI vi_conv
* vi_conv's loop break (design review, DR16): its follower's source VX joins the op-amp's
* inverting input VXI through this 0 V source, which the stability bench opens
vloop VX VXI 0
* current monitors (0 V) on the three bias lines, read by the start-up bench
vmiref IREFV IREF 0
vmibias IBIASV IBIAS 0
vmith ITHV ITH 0
xcb AVDD AVSS IBIAS VCAS VSWH ENA ENAB FB cas_bias
* cas_bias's loop break (DR16): VSWH joins the error amplifier's feedback gate FB through this
* 0 V source, which the stability bench opens
vfb VSWH FB 0
* the ladder with its cascodes and switches; current monitors (0 V) on its test buses, read by
* the st_threshold bench (the ladder's TA and TB currents, on its drawn netlist too), and on its
* outputs, read by the model bench (each leg's current, the loads and the output resistance)
vmta TA TAL 0
vmtb TB TBL 0
vmop OUTPL OUTP 0
vmon OUTNL OUTN 0
xlad AVSS IREF VCAS OUTPL OUTNL TAL TBL AVDD
+ GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0
+ GA7 GA6 GA5 GA4 GA3 GA2 GA1 GA0 GB7 GB6 GB5 GB4 GB3 GB2 GB1 GB0 GPT GAT ladder_core
* one driver a leg, all nine alike (drawn once, with the MSB leg's output stage); the
* terminating leg's driver has D = 0 (GP -> DUMP) and TA = TT
xd7 AVDD AVSS DVDD DVSS ENA ENAB VSWH D7 TA7 TB7 GP7 GN7 GA7 GB7 sw_drv
xd6 AVDD AVSS DVDD DVSS ENA ENAB VSWH D6 TA6 TB6 GP6 GN6 GA6 GB6 sw_drv
xd5 AVDD AVSS DVDD DVSS ENA ENAB VSWH D5 TA5 TB5 GP5 GN5 GA5 GB5 sw_drv
xd4 AVDD AVSS DVDD DVSS ENA ENAB VSWH D4 TA4 TB4 GP4 GN4 GA4 GB4 sw_drv
xd3 AVDD AVSS DVDD DVSS ENA ENAB VSWH D3 TA3 TB3 GP3 GN3 GA3 GB3 sw_drv
xd2 AVDD AVSS DVDD DVSS ENA ENAB VSWH D2 TA2 TB2 GP2 GN2 GA2 GB2 sw_drv
xd1 AVDD AVSS DVDD DVSS ENA ENAB VSWH D1 TA1 TB1 GP1 GN1 GA1 GB1 sw_drv
xd0 AVDD AVSS DVDD DVSS ENA ENAB VSWH D0 TA0 TB0 GP0 GN0 GA0 GB0 sw_drv
xdt AVDD AVSS DVDD DVSS ENA ENAB VSWH DVSS TT DVSS GPT GNT GAT GBT sw_drv
* self-test comparator and the output loads
xst AVDD AVSS DVDD DVSS TA TB ITH THS STB CMP st_comp
xld AVDD AVSS OUTP OUTN out_load
.include spice/wire_loads.spice
.ends blom_ladder
