#!/usr/bin/env python3
"""Clock-to-q of the whole slicer, from the func_fast bench's waveforms.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  tcq_waves.txt   ngspice wrdata, one time column, names in the first line:
                  time v(clk4) v(q) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.lat)
  tcq_window.txt  one line, two times in seconds: the window of the 10 mV
                  decisions (only decisions whose lat rises in it are timed)
and prints:

  tcq_ns        the worst clock-to-q over the window's decisions that toggle
                q: from clk4 rising through VDD/2 on the edge that starts latch
                (the last clk4 rise before the sequencer's lat rises) to q
                crossing VDD/2
  seq_ns, regen_ns, sr_ns   that decision's segments: clk4 to lat, lat to
                |outp - outn| = VDD/2, and that to q
  timed         how many decisions were timed

  q_glitches    decisions of the window in which q crosses VDD/2 more than
                once (held to 0 by a row of the configuration)

VDD/2 is half the highest clk4 level. It exits non-zero, printing why, when
a file is missing or garbled, or when no latch starts in the window. When no
decision of the window toggles q, or q crosses VDD/2 more than once in one
(a glitch), it prints why and withholds tcq_ns and its segments, so the
delay row fails as not measured while the deck's other figures (the
function rows) stand: a wrong slicer must still read as wrong decisions.
"""
import os
import sys


def crossings(t, v, level, rising=None):
    """Times where v crosses level, linearly interpolated; rising True/False
    keeps only that direction."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b and rising is not False) or (a >= 0 > b and rising is not True):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def read(path):
    with open(path) as f:
        head = f.readline().split()
        want = ["time", "v(clk4)", "v(q)", "v(xdut.xsl.outp)", "v(xdut.xsl.outn)", "v(xdut.lat)"]
        if [h.lower() for h in head] != want:
            raise ValueError(f"{path}: columns {head}, expected {want}")
        cols = [[] for _ in want]
        for n, line in enumerate(f, 2):
            f_ = line.split()
            if len(f_) != len(want):
                raise ValueError(f"{path}:{n}: {len(f_)} fields, expected {len(want)}")
            for c, x in zip(cols, f_):
                c.append(float(x))
    if len(cols[0]) < 2:
        raise ValueError(f"{path}: no samples")
    return cols


def read_window(path):
    with open(path) as f:
        fields = f.read().split()
    if len(fields) != 2:
        raise ValueError(f"{path}: {len(fields)} fields, expected two times")
    t0, t1 = (float(x) for x in fields)
    if not t0 < t1:
        raise ValueError(f"{path}: window {t0:.4e} to {t1:.4e} s is empty")
    return t0, t1


def measure(t, clk, q, outp, outn, lat, window):
    """Times the window's decisions. Returns the worst (tcq, seq, regen, sr)
    or None, the count timed and the count with q crossing more than once."""
    half = max(clk) / 2
    clk_up = crossings(t, clk, half, rising=True)
    lat_up = crossings(t, lat, half, rising=True)
    if not any(window[0] <= tl < window[1] for tl in lat_up):
        raise ValueError(f"no latch starts in the window {window[0]:.4e} to {window[1]:.4e} s")
    od = [abs(a - b) for a, b in zip(outp, outn)]
    rows = []
    glitches = 0
    for i, tl in enumerate(lat_up):
        if not window[0] <= tl < window[1]:
            continue                      # not a delay decision
        before = [c for c in clk_up if c <= tl]
        if not before:
            continue
        tc = before[-1]
        end = lat_up[i + 1] if i + 1 < len(lat_up) else t[-1]
        win = [c for c in crossings(t, q, half) if tc <= c < end]
        if not win:
            continue                      # q did not toggle: not timed
        if len(win) > 1:
            print(f"q crosses VDD/2 {len(win)} times in the decision latched at {tl:.4e} s")
            glitches += 1
            continue
        split = [c for c in crossings(t, od, half, rising=True) if tl <= c < end]
        ts = split[0] if split else float("nan")
        rows.append((win[0] - tc, tl - tc, ts - tl, win[0] - ts))
    return (max(rows) if rows else None), len(rows), glitches


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        window = read_window(os.path.join(folder, "tcq_window.txt"))
        worst, n, glitches = measure(*read(os.path.join(folder, "tcq_waves.txt")), window)
    except (OSError, ValueError) as e:
        print(f"tcq.py: {e}", file=sys.stderr)
        return 1
    print(f"q_glitches = {glitches}")
    print(f"timed = {n}")
    if glitches:
        print("tcq.py: q crossed VDD/2 more than once in a decision: no delay figures")
        return 0
    if worst is None:
        print("tcq.py: no decision in the window toggles q: no delay figures")
        return 0
    tcq, seq, regen, sr = worst
    print(f"tcq_ns = {tcq * 1e9:.4f}")
    print(f"seq_ns = {seq * 1e9:.4f}")
    print(f"regen_ns = {regen * 1e9:.4f}")
    print(f"sr_ns = {sr * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
