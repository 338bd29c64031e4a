"""Post script of lna_stb: phase margin at every unity crossing of the LNA and common-mode loop gains."""
import cmath
import math
import os
import sys


def fail(msg):
    print("POST FAILED: " + msg, file=sys.stderr)
    sys.exit(1)


def load(path):
    f, t = [], []
    if not os.path.isfile(path):
        fail("missing " + path)
    for line in open(path):
        s = line.split()
        if not s:
            continue
        if len(s) != 3:
            fail("unparsed line in %s: %r" % (path, line[:60]))
        f.append(float(s[0]))
        t.append(complex(float(s[1]), float(s[2])))
    if len(f) < 20:
        fail("too few points in " + path)
    return f, t


def margins(f, t):
    ph = []
    prev = None
    for z in t:
        p = math.degrees(cmath.phase(z))
        if prev is not None:
            while p - prev > 180:
                p -= 360
            while p - prev < -180:
                p += 360
        ph.append(p)
        prev = p
    if abs(ph[0]) > 90:
        fail("loop gain at %.3g Hz has phase %.1f deg: not a negative-feedback loop gain" % (f[0], ph[0]))
    out = []
    for k in range(1, len(f)):
        a, b = abs(t[k - 1]), abs(t[k])
        if (a - 1) * (b - 1) < 0 or b == 1:
            x = (math.log(a)) / (math.log(a) - math.log(b))
            p = ph[k - 1] + x * (ph[k] - ph[k - 1])
            out.append(180 + p)
    return out, max(abs(z) for z in t)


def least_margin(cases):
    """Least phase margin over the cases {name: (f, T)}, the crossing count and each case's
    (margin, gain margin or None); a case with no unity crossing counts 180 degrees."""
    least, n, per = None, 0, {}
    for case, (f, t) in cases.items():
        pms, tmax = margins(f, t)
        if pms:
            m, gm = min(pms), None
            n += len(pms)
        else:
            m, gm = 180.0, -20 * math.log10(tmax)
        per[case] = (m, gm)
        least = m if least is None else min(least, m)
    if least is None:
        fail("no loop gain to judge")
    return least, n, per


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    cases = {}
    for case in ("dis_p", "dis_n", "en_p", "en_n", "cm_en", "cm_dis"):
        f, t = load(os.path.join(d, "stb_%s.txt" % case))
        cases[case] = (f, t)
        print("loop_gain_lf_%s_db = %.4g" % (case, 20 * math.log10(abs(t[0]))))
    least, n, per = least_margin(cases)
    for case, (m, gm) in per.items():
        print("phase_margin_%s_deg = %.4g" % (case, m))
        if gm is not None:
            print("gain_margin_%s_db = %.4g" % (case, gm))
    print("unity_crossings = %d" % n)
    print("phase_margin_deg = %.4g" % least)


if __name__ == "__main__":
    main()
