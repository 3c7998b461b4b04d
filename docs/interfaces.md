# blom-ladder: block interfaces

Numbers are targets at the typical corner (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C) unless said.
AVSS is the analog ground and the substrate; DVSS the logic ground, 0 V in every bench but the psrr
bench's DVSS case. Logic inputs are DVDD levels (against DVSS), driven by sg13g2 standard cells.
ENA and ENAB (AVDD levels from en_ctl): ENA = EN, ENAB = not EN; with EN low every block below is in
power-down (architecture, Power-down (EN)).

| block | ports (in this order) | contract |
|---|---|---|
| vi_conv | AVDD AVSS VREF IREF IBIAS ITH ENA ENAB VX VXI | ISET = VREF / Rset, Rset = 25 series units of the 6 kOhm rppd load unit (150 kOhm, ISET = 4 uA at VREF = 0.6 V). VX (the follower's source) and VXI (the op-amp's inverting input) are the op-amp loop's break point: two pins, joined at the top level through the 0 V source vloop, which the stability bench opens (design review, DR16). IREF = 8 x ISET = 32 uA sourced into the ladder's reference diode (node 0.8..1.6 V). IBIAS = 2 x ISET = 8 uA sourced into cas_bias (an NMOS diode, 0.6..1.6 V). ITH = ISET = 4 uA sourced into st_comp (an NMOS diode, 0.5..1.6 V). Cascoded PMOS mirrors from AVDD. Power-down: VG to AVDD, the op-amp's output to AVSS, the start-up's pull-up off and its node to AVSS, IREF to AVSS. |
| cas_bias | AVDD AVSS IBIAS VCAS VSWH ENA ENAB FB | VCAS for the ladder cascodes (leg drains at 1.00 V typ, 1.07 V slow, 0.93 V fast, by a replica). VSWH about 2.46 V, the switch-gate high level, regulated (replica reference, error amplifier, PMOS pass device, reservoir); supplies the drivers. VSWH and FB (the error amplifier's feedback gate) are the regulator loop's break point: FB is a pin, joined to VSWH at the top level through the 0 V source vfb, which the stability bench opens (DR16). Power-down: the pass device's gate and PB to AVDD, VCAS and VSWH to AVSS. |
| ladder_core | AVSS IREF VCAS OUTP OUTN TA TB DUMP GP7..GP0 GN7..GN0 GA7..GA0 GB7..GB0 GPT GAT | W-2W ladder of unit strings (one unit 288 um x 3.45 um: shunt legs 4 in series, series elements 2, terminating leg 4, reference 16 in series at IREF), 1 uA LSB; leg j current 2^j uA steered to OUTP (GP high), OUTN (GN high), TA (GA high) or TB (GB high); terminating unit to DUMP (GPT) or TA (GAT). |
| sw_drv (one size, nine instances) | AVDD AVSS DVDD DVSS ENA ENAB VSWH D TA TB GP GN GA GB | logic in (DVDD): D, TA, TB. Out (0 / VSWH): GN = D & !TA & !TB, GP = !D & !TA & !TB, GA = TA, GB = TB. Latches and buffers on AVDD, output stages on VSWH sized for the MSB leg's 64 um switches (10.25 um PMOS, 2.56 um NMOS) and used in all nine legs; a gate starts to fall only once the other gate of its pair has started to rise (make-before-break). TA and TB each absorb a few fC when they fall. Static current 0. The DVDD input buffer sits behind an NMOS header (gate ENA) and returns to DVSS; power-down: header off, its outputs clamped to DVSS, both latches reset (GN, GP at 0 with VSWH). |
| st_comp | AVDD AVSS DVDD DVSS TA TB ITH THS STB CMP | TA, TB: analog nodes that sink the ladder currents I_A (lower bits + terminating unit) and I_B (bit under test). THS = 1: CMP = 1 when I_B > I_A + 1.5 uA. THS = 0: CMP = 1 when I_B < I_A - 1.5 uA. One 1.5 uA sink (3/8 of ITH) that THS steers to TA (THS = 1) or TB (THS = 0). STB rising edge strobes; CMP (DVDD logic) is valid 50 ns after STB rises and holds while STB is high; CMP = 0 while STB is low. Its DVDD logic (hv devices) returns to DVSS. Power-down: ITH stops, so every sink stops; CMP stays 0 with STB low. |
| en_ctl | AVDD AVSS DVDD DVSS EN ENA ENAB | EN (DVDD logic, high = on) to ENA = EN and ENAB = not EN at AVDD levels; a latch on AVDD set through hv NMOS from DVDD-level inverters (hv devices, returned to DVSS). Static current 0. |
| out_load | AVDD OUTP OUTN | 2 kOhm rppd from AVDD to each output, each three 6 kOhm units in parallel (the unit of Rset), common-centroid. |
| st_seq (SystemVerilog) | CLK RSTN START EN CMP -> TA[7:0] TB[7:0] TT THS STB FLAG[7:0] DONE | 10 MHz clock; RSTN asynchronous, active low; every output from a flip-flop. START is asynchronous: a two-flop synchroniser and an edge detector. For k = 7..0: TB[k] = 1, TA[j] = 1 for j < k, TT = 1, THS = 1 (bits above k steered by D); bit 7 has a 3-cycle lead-in, TA[6:0], TT and THS = 1 before TB[7] = 1, so that st_comp's diode carries the current before TB sinks it (design review, DR3); a first slot of slot1(k) cycles from TB's edge (8, 8, 10, 12, 16, 24, 36, 48 for bits 7..0), STB high one cycle, CMP sampled at the edge that ends it; THS = 0 for a second slot of slot2(k) cycles (4, 5, 5, 6, 7, 8, 9, 10 for bits 7..0; DR4), STB and a sample again; FLAG[k] latches if either compare gave CMP = 1. After bit 0: TA, TB, TT, THS = 0 and DONE = 1; flags and DONE hold until the next START or reset; a START during a run restarts it. EN (high = on, asynchronous: a two-flop synchroniser; design review DR19): a START edge is taken only with the synchronised EN high for at least 200 cycles (a START rising 200 or more cycles after EN, at the same phase to CLK; an edge not taken is dropped); EN low, once synchronised, aborts a run (DONE stays low, FLAG clears, TA, TB, TT, THS, STB low) and holds a finished run's FLAG and DONE; reset presumes the macro awake (EN's synchroniser at 1, the count done), so an EN rise during reset is not counted. Budget: 2 + 3 + sum slot1(k) + sum slot2(k) + 8 x 2 = 2 + 3 + 162 + 54 + 16 = 237 rising edges from the edge that samples START to the edge that raises DONE (limit 240). Timescale 1 ns / 1 ps, so that under d_cosim the output edges stay off a 1 ns grid. |

Top level (spice/blom_ladder.spice; 0 V monitors vmiref, vmibias, vmith on the bias lines; wire loads from spice/wire_loads.spice): `blom_ladder AVDD AVSS DVDD DVSS VREF EN D7 D6 D5 D4 D3 D2 D1 D0
TA7 .. TA0 TB7 .. TB0 TT THS STB OUTP OUTN CMP`. Code bit 1 steers its current into OUTN, so
Vp - Vn = 2 kOhm x (2 code - 255) uA.
