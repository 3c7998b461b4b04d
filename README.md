# blom-ladder

blom-ladder is an 8-bit current-steering DAC hard macro for IHP SG13G2 (sg13_hv devices on
AVDD 3.0..3.6 V, sg13_lv logic on DVDD 1.08..1.32 V, -40..105 C), for a microcontroller
family. A W-2W ladder of one NMOS unit divides 256 uA into binary legs (1 uA LSB, 255 uA full
scale); each leg is cascoded and steered into one of two on-chip 2 kOhm rppd loads, so
Vp - Vn = 2 kOhm x (2 code - 255) uA (4 mV a LSB, -0.51 V to +0.51 V). An on-chip self-test
compares every bit with the sum of its lower bits and the terminating unit, against a
+-1.5 LSB window, in fewer than 256 cycles of a 10 MHz clock.

Status: the whole DAC at transistor level, schematic (with estimated wire loads), not signed
off. Every row not met yet, and every part not built yet, is listed in `signoff/pending`,
which CI prints.

## Block diagram

```
 VREF 0.6 V ─►┌─────────┐ IREF 32u ┌──────────────────────────────────────────┐
   (bench)    │ vi_conv │─────────►│ ladder_core                              │─► OUTP ┐ out_load
              │ Miller  │          │ 16-unit reference string ─ VG ─ W-2W of  │─► OUTN ┘ 2x 2k rppd
              │ + Rset  │ IBIAS    │ unit strings, cascodes, switch pairs,    │─► DUMP (AVDD)
              └─────────┘──┐ ITH   │ test switches; legs b7..b0, terminating  │─► TA, TB ──┐
                           ▼   │   └──────▲─────────────────▲─────────────────┘            ▼
                     ┌───────────┐ VCAS   │                 │ GP GN GA GB per leg     ┌─────────┐
                     │ cas_bias  │────────┘          ┌──────┴───────┐               │ st_comp │─► CMP
                     │ replica + │ VSWH ────────────►│ sw_drv x9    │◄─ D[7:0]      │ mirror, │
                     │ VSWH reg. │ (regulated)       │ level shift, │◄─ TA_j TB_j TT│ rhigh,  │◄─ THS STB
                     └───────────┘                   │ crossing     │   (DVDD)      │ ±1.5 LSB│
                               └──── ITH ───────────►└──────────────┘               └─────────┘
 st_seq (SystemVerilog, 10 MHz): CLK RSTN START CMP ─► TA[7:0] TB[7:0] TT THS STB FLAG[7:0] DONE
```

Leaves, one block a file, drawn in xschem (cells/): vi_conv, cas_bias, ladder_core, sw_drv,
st_comp, out_load. The level above them is hand-written SPICE (spice/blom_ladder.spice) with
the estimated wire loads (spice/wire_loads.spice). Ports: docs/interfaces.md.

## Results

The table is filled from the CI run of the commit that follows this one.

## Set-up and use

Needs, on the machine: `signoff` (the project's sign-off command), ngspice 45 with the IHP
SG13G2 kit under $PDK_ROOT (default /opt/pdk), xschem, Icarus Verilog, Python 3 (numpy and
scipy are installed by the make targets where missing).

    make dnl            # INL and DNL of all 256 codes at the typical corner (CORNER=slow|fast)
    make test           # what CI runs: netlists, RTL, then signoff run signoff/blom_ladder.toml

Both do their own set-up from a fresh clone (netlists from the schematics, the sequencer for
co-simulation, the Python packages). Also: `make psrr` (each supply's output ripple in LSB),
`make selftest` (each bit's pass/fail flag on the unfaulted part and the three fault cases),
each with CORNER=typ|slow|fast; another corner name is an error. `make yield` needs the
Verilog-A model, not built yet (signoff/pending).

Sign-off: `signoff run signoff/blom_ladder.toml` (what `make test` runs). Its last line is the
verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

Design notes: docs/failures.md (each design failure, its cause and fix), docs/review.md (the
design review's findings and the run that answers each).
