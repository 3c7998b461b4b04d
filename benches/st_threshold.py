#!/usr/bin/env python3
"""Self-test trip points of blom-ladder from the st_threshold bench's transient.

The bench (benches/st_threshold.sp) writes st_threshold_wave.txt (time, V_d = V(TB) - V(TA),
the ladder's TA and TB currents I_A and I_B, CMP, STB, THS,
DVDD) and one 'st_schedule' line a bit in its log. For each bit k this script takes:

  the comparator's offset Vos (once a run, after the eight bits; one 'st_vos' line in the log):
    bit 0's high configuration with the TB current on a fixed staircase (levels in units of
    the run's ITH at the operating point, so that they follow the 3/8 ITH sink), one strobe a level;
    V_d 1 ns before each strobe and CMP after it. CMP must read 0 up to one strobe and 1 from
    the next on (a single flip inside the staircase), and every strobe must pass the checks
    below; Vos is V_d midway between the last strobe that read 0 and the first that read 1,
    known to half their V_d difference. Otherwise no figure at all: the trips need it.
    The comparator decides at V_d = Vos whatever THS is (THS selects CMP after the latch):
    CMP = 1 for V_d < Vos at THS = 1 and for V_d > Vos at THS = 0;
  static search (THS held; the added current at 0.5 and at 2.5 uA, each after a hold):
    V_d at the two steps; their difference gives the slope s = |dV_d/dI| (about R/2) and, by
    interpolation to V_d = Vos, the static trip; if V_d - Vos has the same sign at both ends,
    no figure;
  trip at the sequence's timing: V_d 1 ns before STB's buffer input rises, with the added
  current d0 = 1.5 uA in place since the configuration edge (high) or since before the THS
  edge (low): d_trip = d0 + (V_d - Vos) / s (high, TB side) or d0 - (V_d - Vos) / s (low, TA
  side), the offset term 2 Vos / R of design review DR8; it must lie inside the searched
  interval [1.0, 2.0] uA, or no figure;
  strobe check: CMP 50 ns after STB rises must read 1 exactly when d0 is beyond d_trip (not
    checked when the two are closer than 0.03 LSB), must read the same 99 ns after, and must
    be 0 2 ns before STB rises; otherwise no figure;
  figure: high_lsb_bK = (I_B + d_trip - I_A) / LSB, low_lsb_bK = (I_A + d_trip - I_B) / LSB,
    I_A and I_B at the strobe, LSB = the bit-0 leg's current (I_B in bit 0's configuration).

Prints vos_mv, every bit's pair, the static trips (high_static_lsb_bK, low_static_lsb_bK) and,
when all eight bits have a figure, high_lsb and low_lsb: the bits' figures furthest from
1.5 LSB. Also prints the transresistance and the number of strobe checks that failed.
No figure at all (exit 1, 'error:') if the log or the waveform is missing or garbled (the
waveform's columns are checked by name, and a value that is not a number fails), the transient
stops before the schedule's end, or STB at the macro pin does not follow the schedule: at each
strobe of the schedule it must be low 1 ns before and high 50 and 99 ns after, where CMP is read.
"""
import os
import re
import sys
import numpy as np

SETTLE_READ = 2e-9      # static reads: this long before the next step
STROBE_READ = 1e-9      # V_d read this long before STB's buffer input rises
CMP_AT = 50e-9          # CMP valid this long after STB rises (interfaces: 50 ns)
CMP_HOLD = 99e-9        # and still valid here (STB is high for one 100 ns cycle)
CHECK_MARGIN_LSB = 0.03
# the sequencer's timing that the bench must follow (rtl/st_seq.sv)
SEQ_SLOT1 = {7: 8, 6: 8, 5: 10, 4: 12, 3: 16, 2: 24, 1: 36, 0: 48}
SEQ_SLOT2 = {7: 4, 6: 5, 5: 5, 4: 6, 3: 7, 2: 8, 1: 9, 0: 10}
SEQ_PRE = 3             # bit 7's lead-in: TA's side this many cycles before TB (DR3)
# the deck's wrdata columns, by the names on its first line
COLUMNS = ["time", "vd", "ia", "ib", "cmp", "stb", "ths", "dv"]
SCHEDULE_KEYS = ["k", "slot1", "slot2", "pre", "tcfg", "ts1", "thl", "thh", "tsw", "tfl", "ts2", "tll",
                 "tlh", "d0", "dlo", "dhi"]
VOS_KEYS = ["n", "tv", "ts0", "period", "dstart", "dstep", "ith"]


def read_vos_schedule(log):
    for line in read_log(log):
        if line.startswith("st_vos "):
            return parse_fields(log, line)
    return None


def strobe_reads(at, logic, ts):
    """CMP 2 ns before STB rises, 50 ns after and 99 ns after; whether it is a clean strobe."""
    c_low = logic(ts - 2e-9)
    c_on = logic(ts + CMP_AT)
    c_hold = logic(ts + CMP_HOLD)
    ok = c_low < 0.2 and (c_on > 0.8 or c_on < 0.2) and (c_on > 0.5) == (c_hold > 0.5)
    return c_low, c_on, c_hold, ok


def fail(msg):
    print(f"error: {msg}")
    sys.exit(1)


def read_log(log):
    try:
        with open(log, errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read the run's log {log}: {error}")


def parse_fields(log, line):
    """{key: number} of a 'name key=number ...' line of the log; a garbled line fails."""
    try:
        return {key: float(val) for key, val in (item.split("=", 1) for item in line.split()[1:])}
    except ValueError:
        fail(f"{log}: garbled line '{line.strip()}'")


def read_schedule(log):
    rows = {}
    for line in read_log(log):
        if line.startswith("st_schedule "):
            fields = parse_fields(log, line)
            missing = [key for key in SCHEDULE_KEYS if key not in fields]
            if missing:
                fail(f"{log}: st_schedule line without {missing}: '{line.strip()}'")
            rows[int(fields["k"])] = fields
    return rows


def check_sequencer_timing(rows, root):
    """The bench's slots must be the sequencer's (rtl/st_seq.sv); a missing RTL file fails."""
    for k in range(8):
        if int(rows[k]["slot1"]) != SEQ_SLOT1[k] or int(rows[k]["slot2"]) != SEQ_SLOT2[k] \
                or int(rows[k]["pre"]) != SEQ_PRE:
            fail(f"bit {k}: the bench's slots ({rows[k]['slot1']:.0f}, {rows[k]['slot2']:.0f}, "
                 f"lead-in {rows[k]['pre']:.0f}) are not the sequencer's ({SEQ_SLOT1[k]}, "
                 f"{SEQ_SLOT2[k]}, lead-in {SEQ_PRE})")
    rtl = os.path.join(root, "rtl", "st_seq.sv")
    if not os.path.exists(rtl):
        fail(f"{rtl} is missing: the bench's slots cannot be compared with the sequencer's")
    text = open(rtl).read()
    m = re.search(r"\bPRE\s*=\s*6'd(\d+)", text)
    if not m or int(m.group(1)) != SEQ_PRE:
        fail("rtl/st_seq.sv: PRE is not the bench's lead-in of bit 7")
    for name, want in (("slot1", SEQ_SLOT1), ("slot2", SEQ_SLOT2)):
        table = dict((int(k), int(v)) for k, v in
                     re.findall(rf"3'd(\d):\s*{name}\s*=\s*6'd(\d+);", text))
        default = re.search(rf"default:\s*{name}\s*=\s*6'd(\d+);", text)
        if default:
            table.setdefault(0, int(default.group(1)))
        if table != want:
            fail(f"rtl/st_seq.sv: {name} table {table} is not the bench's {want}")


def read_wave(wave):
    """The waveform's columns (COLUMNS, checked by name); a garbled file fails."""
    try:
        with open(wave) as handle:
            names = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(wave, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {wave}: {error}")
    if names != COLUMNS:
        fail(f"{wave}: columns {names}, expected {COLUMNS}")
    if data.shape[1] != len(COLUMNS) or len(data) < 2:
        fail(f"{wave} holds {data.shape[0]} rows of {data.shape[1]} values, expected {len(COLUMNS)} a row")
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        fail(f"{wave}: a value that is not a number ({COLUMNS[col]}, row {row + 2})")
    return data


def check_strobe(at, stb, dv, ts, what):
    """STB at the macro pin must be low 1 ns before the schedule's strobe and high where CMP is read."""
    levels = [at(stb, ts + dt) / at(dv, ts + dt) for dt in (-STROBE_READ, CMP_AT, CMP_HOLD)]
    if not (levels[0] < 0.2 and levels[1] > 0.8 and levels[2] > 0.8):
        fail(f"{what}: STB does not rise at the schedule's strobe ({ts:.5g} s): STB/DVDD "
             f"{levels[0]:.2f} 1 ns before, {levels[1]:.2f} and {levels[2]:.2f} 50 and 99 ns after")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    wave = os.path.join(folder, "st_threshold_wave.txt")
    log = os.path.join(folder, "run.log")
    if not os.path.exists(wave):
        fail(f"{wave} is missing (the transient did not finish)")
    rows = read_schedule(log)
    if sorted(rows) != list(range(8)):
        fail(f"{log}: the schedule of bits 0..7 is missing")
    check_sequencer_timing(rows, os.getcwd())
    data = read_wave(wave)
    t = data[:, 0]
    vd, ia, ib, cmp_v, stb, ths, dv = (data[:, i] for i in range(1, 8))
    t_end = max(r["tlh"] for r in rows.values())
    if t[-1] < t_end:
        fail(f"the transient stops at {t[-1]:.4g} s, before the schedule's end {t_end:.4g} s")

    def at(x, when):
        return float(np.interp(when, t, x))

    def logic(when):
        return at(cmp_v, when) / at(dv, when)

    for k in range(7, -1, -1):
        check_strobe(at, stb, dv, rows[k]["ts1"], f"bit {k} high")
        check_strobe(at, stb, dv, rows[k]["ts2"], f"bit {k} low")

    lsb = at(ib, rows[0]["ts1"] - STROBE_READ)     # bit 0 alone on TB
    if not lsb > 0:
        fail(f"bit 0's leg current is {lsb:.4g} A")
    print(f"lsb_ua = {lsb * 1e6:.5f}")

    # ---- the comparator's own offset, from the staircase after the eight bits
    sv = read_vos_schedule(log)
    if sv is None:
        fail(f"{log}: the offset staircase's schedule (st_vos) is missing")
    if missing := [key for key in VOS_KEYS if key not in sv]:
        fail(f"{log}: the offset staircase's schedule (st_vos) lacks {missing}")
    if not 2e-6 < sv.get("ith", 0.0) < 8e-6:
        fail(f"the offset staircase's ITH ({sv.get('ith', 0.0):.4g} A) is not near 4 uA: "
             f"its levels would not bracket the trip")
    n_vos = int(round(sv["n"]))
    if n_vos < 2:
        fail(f"the offset staircase has {n_vos} levels")
    t_vos = [sv["ts0"] + j * sv["period"] for j in range(n_vos)]
    if t[-1] < t_vos[-1] + CMP_HOLD:
        fail(f"the transient stops at {t[-1]:.4g} s, before the offset staircase's end")
    v_vos, c_vos = [], []
    for j, ts in enumerate(t_vos):
        check_strobe(at, stb, dv, ts, f"offset staircase, level {j}")
        if round(at(ths, ts - STROBE_READ) / at(dv, ts - STROBE_READ)) != 1:
            fail(f"offset staircase, level {j}: THS is not 1 at the strobe")
        c_low, c_on, c_hold, ok = strobe_reads(at, logic, ts)
        v_vos.append(at(vd, ts - STROBE_READ))
        c_vos.append(int(c_on > 0.5))
        if not ok:
            fail(f"offset staircase, level {j} ({(sv['dstart'] + j * sv['dstep']) * 1e6:.3f} uA): "
                 f"the strobe is not clean (CMP before, at 50 ns, at 99 ns: "
                 f"{c_low:.2f} {c_on:.2f} {c_hold:.2f}); no figure")
    flips = [j for j in range(1, n_vos) if c_vos[j] != c_vos[j - 1]]
    print("# vos staircase (uA, V_d mV, CMP): " + ", ".join(
        f"{(sv['dstart'] + j * sv['dstep']) * 1e6:.2f} {v_vos[j] * 1e3:.2f} {c_vos[j]}"
        for j in range(n_vos)))
    if len(flips) != 1 or c_vos[0] != 0:
        fail(f"the offset staircase {sv['dstart'] * 1e6:.3f}..."
             f"{(sv['dstart'] + (n_vos - 1) * sv['dstep']) * 1e6:.3f} uA does not bracket a single "
             f"flip of CMP from 0 to 1 (reads {''.join(map(str, c_vos))}); no figure")
    m = flips[0]
    vos = 0.5 * (v_vos[m - 1] + v_vos[m])
    vos_half = 0.5 * abs(v_vos[m - 1] - v_vos[m])
    if not v_vos[m] < v_vos[m - 1]:
        fail(f"offset staircase: V_d does not fall across the flip ({v_vos[m - 1] * 1e3:.3f} "
             f"then {v_vos[m] * 1e3:.3f} mV); no figure")
    print(f"vos_mv = {vos * 1e3:.3f}")

    figures = {"high": {}, "low": {}}
    bad_strobes = 0
    for k in range(7, -1, -1):
        r = rows[k]
        d0, dlo, dhi = r["d0"], r["dlo"], r["dhi"]
        for side in ("high", "low"):
            if side == "high":
                ts, t_lo, t_hi = r["ts1"], r["thl"], r["thh"]
                sign = -1.0     # V_d falls as the TB current rises; V_d < 0 means CMP = 1
                want_ths = 1
            else:
                ts, t_lo, t_hi = r["ts2"], r["tll"], r["tlh"]
                sign = 1.0      # V_d rises with the TA current; V_d > 0 means CMP = 1
                want_ths = 0
            if round(at(ths, ts - STROBE_READ) / at(dv, ts - STROBE_READ)) != want_ths:
                fail(f"bit {k} {side}: THS is not {want_ths} at the strobe")
            v_lo = at(vd, t_lo - SETTLE_READ)
            v_hi = at(vd, t_hi - SETTLE_READ)
            slope = sign * (v_hi - v_lo) / (dhi - dlo)      # V per A, > 0
            name = f"{side}_lsb_b{k}"
            if not slope > 0:
                print(f"# {name}: no figure, V_d does not move the right way (slope {slope:.4g} V/A)")
                continue
            if (v_lo > vos) == (v_hi > vos):
                print(f"# {name}: no figure, the search {dlo * 1e6:.1f}..{dhi * 1e6:.1f} uA does not bracket a trip "
                      f"(V_d {v_lo * 1e3:.2f} and {v_hi * 1e3:.2f} mV, Vos {vos * 1e3:.2f} mV)")
                continue
            # the comparator decides at V_d = Vos (design review DR8: the offset term 2 Vos / R)
            d_static = dlo - sign * (v_lo - vos) / slope
            v_s = at(vd, ts - STROBE_READ)
            d_trip = d0 - sign * (v_s - vos) / slope
            if vos_half / slope / lsb > CHECK_MARGIN_LSB / 2:
                print(f"# {name}: no figure, the offset staircase's resolution "
                      f"(+-{vos_half / slope / lsb:.4f} LSB) is not within half the strobe "
                      f"check's band ({CHECK_MARGIN_LSB} LSB)")
                continue
            i_a = at(ia, ts - STROBE_READ)
            i_b = at(ib, ts - STROBE_READ)
            if side == "high":
                fig = (i_b + d_trip - i_a) / lsb
                fig_static = (i_b + d_static - i_a) / lsb
            else:
                fig = (i_a + d_trip - i_b) / lsb
                fig_static = (i_a + d_static - i_b) / lsb
            print(f"{side}_static_lsb_b{k} = {fig_static:.4f}")
            if not dlo <= d_trip <= dhi:
                print(f"# {name}: no figure, the trip at the strobe ({d_trip * 1e6:.3f} uA) "
                      f"is outside the search")
                continue
            # the comparator's own verdict at the strobe
            c_low, c_on, c_hold, ok = strobe_reads(at, logic, ts)
            if abs(d0 - d_trip) / lsb >= CHECK_MARGIN_LSB:
                ok = ok and (c_on > 0.5) == (d0 > d_trip)
            print(f"# {name}: slope {slope * 1e-6:.4f} V/uA, d_trip {d_trip * 1e6:.4f} uA "
                  f"(static {d_static * 1e6:.4f}), I_A {i_a * 1e6:.4f} uA, I_B {i_b * 1e6:.4f} uA, "
                  f"CMP {c_low:.2f}/{c_on:.2f}/{c_hold:.2f}")
            if not ok:
                bad_strobes += 1
                print(f"# {name}: no figure, the strobe disagrees (CMP before, at 50 ns, at 99 ns: "
                      f"{c_low:.2f} {c_on:.2f} {c_hold:.2f}; d0 {d0 * 1e6:.3f} uA, "
                      f"trip {d_trip * 1e6:.4f} uA)")
                continue
            figures[side][k] = fig
            print(f"{name} = {fig:.4f}")
            if side == "high":
                print(f"rt_kohm_b{k} = {slope * 1e-3:.2f}")
    print(f"strobe_errors = {bad_strobes}")
    for side in ("high", "low"):
        if len(figures[side]) == 8:
            worst = max(figures[side].values(), key=lambda x: abs(x - 1.5))
            print(f"{side}_lsb = {worst:.4f}")
        else:
            missing = sorted(set(range(8)) - set(figures[side]))
            print(f"# {side}_lsb: no figure, bits {missing} have none")


if __name__ == "__main__":
    main()
