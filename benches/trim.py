"""Trim search of the canceller code at one corner and sample, and .ac at a given code."""
import cmath
import math

from solsic_bench import echo_complex, phasor, log, fail, need, rx_emf_peak_per_side, pin_lines, PIN_LEVEL

# the nodes that the .ac batches read: ngspice keeps every node of every analysis otherwise, and its
# control language then spends longer than the analyses looking vectors up
SAVE = "save out_p out_n tap_p xcore.x_p\n"

TAP_PIN = 1.5
MAXC = 63
ROUNDS = 6
JUMP = 8


def same_calibration(at_spice, ph_spice, at_python, ph_python):
    """Fails unless the tap EMF and the RX phase that ngspice computed agree with Python's from the
    echoed calibration, within the six digits that echo prints (2e-5 relative, 5e-3 deg modulo 360)."""
    if not at_python > 0 or not at_spice > 0:
        fail("calibration: a tap EMF of %r in ngspice, %r in Python" % (at_spice, at_python))
    if abs(at_spice / at_python - 1) > 2e-5:
        fail("calibration: tap EMF %.9g V in ngspice, %.9g V in Python" % (at_spice, at_python))
    d = (ph_spice - ph_python + 180.0) % 360.0 - 180.0
    if abs(d) > 5e-3:
        fail("calibration: RX phase %.6f deg in ngspice, %.6f deg in Python" % (ph_spice, ph_python))


class Trim:
    def __init__(self, env, f, phi_deg, power_dbm, name):
        self.env, self.f, self.phi, self.name = env, f, phi_deg, name
        self.a_rx = rx_emf_peak_per_side(power_dbm)
        self.cal = {}     # d -> (P, X)
        self.out = {}     # (d, i, q) -> O
        self.batches = 0
        self.runs = 0

    def _cal_block(self, d, k):
        # the RX sources set to zero here: an altered value stays for the later analyses
        s = pin_lines(d, 0, 0) + ("alter @vtapp[acmag]=1\nalter @vtapn[acmag]=1\n"
                                  "alter @vrxp[acmag]=0\nalter @vrxn[acmag]=0\nac lin 1 %g %g\n"
                                   % (self.f, self.f))
        s += echo_complex("c%dP" % k, "v(tap_p)") + echo_complex("c%dX" % k, "v(xcore.x_p)")
        return s

    def _code_block(self, d, i, q, k):
        """One code at a calibrated step: tap EMF for 1.5 V at the pin, RX phase phi against it."""
        at = self.tap_emf(d)
        prx = self.rx_phase(d)
        s = pin_lines(d, i, q) + (
            "alter @vtapp[acmag]=%.9g\nalter @vtapn[acmag]=%.9g\n"
            "alter @vrxp[acmag]=%.9g\nalter @vrxn[acmag]=%.9g\n"
            "alter @vrxp[acphase]=%.9g\nalter @vrxn[acphase]=%.9g\n"
            "ac lin 1 %g %g\n" % (at, at, self.a_rx, self.a_rx, prx, prx + 180, self.f, self.f))
        return s + echo_complex("o%dO" % k, "v(out_p)-v(out_n)")

    def _batch(self, steps, codes):
        """One ngspice run: calibrate each step in `steps` (tap source only, code 0), or run
        `codes` at steps already calibrated (never both: the codes need the calibration)."""
        self.batches += 1
        ctl = SAVE + PIN_LEVEL
        ctl += "".join(self._cal_block(d, k) for k, d in enumerate(steps))
        ctl += "".join(self._code_block(d, i, q, k) for k, (d, i, q) in enumerate(codes))
        res = self.env.run("%s_ac%02d" % (self.name, self.batches),
                           self.env.deck("%s trim batch %d" % (self.name, self.batches),
                                         {"frf": self.f, "sic": 1}, ctl))
        self.runs += len(steps) + len(codes)
        for k, d in enumerate(steps):
            self.cal[d] = (phasor(res, "c%dP" % k), phasor(res, "c%dX" % k))
        for k, c in enumerate(codes):
            self.out[c] = phasor(res, "o%dO" % k)

    def evaluate(self, pts):
        """Output phasors at the points (each point's step calibrated first)."""
        steps = sorted({p[0] for p in pts if p[0] not in self.cal})
        if steps:
            self._batch(steps, [])
        todo = [p for p in dict.fromkeys(pts) if p not in self.out]
        if todo:
            self._batch([], todo)
        return [self.out[p] for p in pts]

    def calibrate(self, d):
        if d not in self.cal:
            self._batch([d], [])
        return self.cal[d]

    def mag(self, p):
        return abs(self.out[p])

    def cancel_ac(self, p):
        ref = (p[0], 0, 0)
        self.evaluate([ref, p])
        return 20 * math.log10(self.mag(ref) / self.mag(p))

    @staticmethod
    def clamp(c):
        return max(-MAXC, min(MAXC, int(c)))

    @staticmethod
    def solve(o00, gi, gq):
        """Real i, q with o00 + i*gi + q*gq = 0."""
        a, b, c, d = gi.real, gq.real, gi.imag, gq.imag
        det = a * d - b * c
        if abs(det) < 1e-30:
            fail("I and Q canceller gains are parallel: no quadrature")
        return ((-o00.real) * d - b * (-o00.imag)) / det, (a * (-o00.imag) - c * (-o00.real)) / det

    def run(self):
        z, ip, im, qp, qm = self.evaluate([(0, 0, 0), (0, MAXC, 0), (0, -MAXC, 0), (0, 0, MAXC), (0, 0, -MAXC)])
        gi = (ip - im) / (2 * MAXC)
        gq = (qp - qm) / (2 * MAXC)
        i0, q0 = self.solve(z, gi, gq)
        log("%s: step 0 estimate i=%.2f q=%.2f" % (self.name, i0, q0))
        self.in_range = max(abs(i0), abs(q0)) <= MAXC
        drive = lambda d: self.cal[d][1] / self.cal[d][0]          # X per tap pin volt
        d_sel = 0
        if self.in_range:
            need_k = MAXC * 0.95 / max(abs(i0), abs(q0), 1e-9)
            lo, hi = 0, 31   # largest d with |drive(0)/drive(d)| <= need_k (monotonic divider)
            for _ in range(6):
                if lo >= hi:
                    break
                mid = (lo + hi + 1) // 2
                self.calibrate(mid)
                if abs(drive(0) / drive(mid)) <= need_k:
                    lo = mid
                else:
                    hi = mid - 1
            d_sel = lo
        c = self.search(d_sel, gi, gq, drive)
        # A code clipped at full scale means the step attenuates too much: one step less, searched
        # again from the same linear estimate (at most twice).
        for _ in range(2):
            if d_sel == 0 or max(abs(c[1]), abs(c[2])) < MAXC:
                break
            d_sel -= 1
            c = self.search(d_sel, gi, gq, drive)
        self.sel = c
        self.ref = (d_sel, 0, 0)
        self.plusminus = [c] + [(d_sel, self.clamp(c[1] + a), self.clamp(c[2] + b))
                                for a, b in ((1, 0), (-1, 0), (0, 1), (0, -1))]
        self.evaluate(self.plusminus)
        return c

    def at_code(self, d, i, q):
        """The .ac points of the Definitions around a code picked elsewhere, in one ngspice run: the
        step's calibration first (tap source alone, code 0), then code 0, the code and the code
        +-1 LSB on each axis with the tap EMF and RX phase computed from it in the run."""
        c = (d, self.clamp(i), self.clamp(q))
        self.sel = c
        self.ref = (d, 0, 0)
        self.plusminus = [c] + [(d, self.clamp(i + a), self.clamp(q + b))
                                for a, b in ((1, 0), (-1, 0), (0, 1), (0, -1))]
        points = list(dict.fromkeys([self.ref] + self.plusminus))
        self.batches += 1
        ctl = SAVE + PIN_LEVEL + self._cal_block(d, 0)
        # the sources once, from the calibration's own plot (a vector of it is gone from the later
        # analyses' plots); altered values stay for every point after
        ctl += ("let cal_at = %.9g / mag(v(tap_p))\nlet cal_ph = %.9g + 180 / pi * ph(v(tap_p))\n"
                "let cal_pn = cal_ph + 180\n"
                "echo \"RES cal_at $&cal_at\"\necho \"RES cal_ph $&cal_ph\"\n"
                "alter @vtapp[acmag] = cal_at\nalter @vtapn[acmag] = cal_at\n"
                "alter @vrxp[acmag] = %.9g\nalter @vrxn[acmag] = %.9g\n"
                "alter @vrxp[acphase] = cal_ph\nalter @vrxn[acphase] = cal_pn\n"
                % (TAP_PIN, self.phi, self.a_rx, self.a_rx))
        for k, (pd, pi_, pq) in enumerate(points):
            ctl += pin_lines(pd, pi_, pq) + "ac lin 1 %g %g\n" % (self.f, self.f)
            ctl += echo_complex("o%dO" % k, "v(out_p)-v(out_n)")
        res = self.env.run("%s_ac%02d" % (self.name, self.batches),
                           self.env.deck("%s .ac at the code" % self.name, {"frf": self.f, "sic": 1}, ctl))
        self.runs += 1 + len(points)
        self.cal[d] = (phasor(res, "c0P"), phasor(res, "c0X"))
        # the transients take the tap EMF and the RX phase from Python's reading of the same
        # calibration: both readings must agree
        same_calibration(need(res, "cal_at", 1)[0], need(res, "cal_ph", 1)[0], self.tap_emf(d), self.rx_phase(d))
        for k, p in enumerate(points):
            self.out[p] = phasor(res, "o%dO" % k)
        return c

    def search(self, d_sel, gi, gq, drive):
        """Linear estimate at step d_sel from the step-0 gains, then a count-limited local search."""
        self.calibrate(d_sel)
        ref, = self.evaluate([(d_sel, 0, 0)])
        s = drive(d_sel) / drive(0)
        i1, q1 = self.solve(ref, s * gi, s * gq)
        c = (d_sel, self.clamp(round(i1)), self.clamp(round(q1)))
        log("%s: step %d, linear estimate i=%.2f q=%.2f" % (self.name, d_sel, i1, q1))
        # the search stays near this code: its operating point starts every later deck
        self.env.guess({"frf": self.f, "sic": 1, "dstep": d_sel, "icode": c[1], "qcode": c[2]})
        for r in range(ROUNDS):
            steps = ((-1, -1), (-1, 0), (-1, 1), (0, -1), (0, 0), (0, 1), (1, -1), (1, 0), (1, 1)) if r == 0 \
                else ((0, 0), (1, 0), (-1, 0), (0, 1), (0, -1))
            nb = [(d_sel, self.clamp(c[1] + a), self.clamp(c[2] + b)) for a, b in steps]
            self.evaluate(nb)
            if r == 0 and min(nb, key=self.mag) != c:
                # the first round gives the local gains: go straight to their zero
                nb.append(self.local_zero(c))
                self.evaluate(nb[-1:])
            best = min(nb, key=self.mag)
            if best == c:
                break
            c = best
        return c

    def local_zero(self, c):
        """The code where the local gains of the 3 x 3 round around c null the output (at most
        JUMP codes away on each axis)."""
        d, i, q = c
        if abs(i) == MAXC or abs(q) == MAXC:
            return c
        gi = (self.out[(d, i + 1, q)] - self.out[(d, i - 1, q)]) / 2
        gq = (self.out[(d, i, q + 1)] - self.out[(d, i, q - 1)]) / 2
        di, dq = self.solve(self.out[c], gi, gq)
        lim = lambda x: max(-JUMP, min(JUMP, int(round(x))))
        return (d, self.clamp(i + lim(di)), self.clamp(q + lim(dq)))

    def tap_emf(self, d):
        return TAP_PIN / abs(self.cal[d][0])

    def rx_phase(self, d):
        """RX EMF phase (deg) that puts the interference at phi against the tap pin."""
        return self.phi + math.degrees(cmath.phase(self.cal[d][0]))
