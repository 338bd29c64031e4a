"""Shared plumbing of the solsic command benches."""
import cmath
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "design", "solsic_core.spice")
HARNESS = os.path.join(ROOT, "benches", "harness.inc")
OFFCORE = os.path.join(ROOT, "design", "offcore")

# -20 dBm available from the 100 ohm differential RX port: EMF 2*sqrt(R*P) rms differential,
# i.e. sqrt(2)*sqrt(4*100*P)/2 peak per side.
def rx_emf_peak_per_side(dbm):
    p = 1e-3 * 10 ** (dbm / 10.0)
    return math.sqrt(2.0) * math.sqrt(4 * 100.0 * p) / 2.0


class BenchError(Exception):
    pass


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def fail(msg):
    log("BENCH FAILED: " + msg)
    sys.exit(1)


class Env:
    """The corner as signoff gives it (or the same variables set by hand)."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = os.environ["SIGNOFF_DIR"]
        except KeyError as e:
            fail("missing %s: run through signoff (or set SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)" % e)
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        for f in (self.header, self.netlist, CORE, HARNESS):
            if not os.path.isfile(f):
                fail("missing file " + f)
        os.makedirs(self.dir, exist_ok=True)
        self._spiceinit()
        self.nodeset = ""
        self.guessed = {}
        self.guesses = 0
        self.solver = "klu"
        self.cpu = 0.0

    def _spiceinit(self):
        """ngspice reads .spiceinit from its working folder: the kit's compiled models, one thread."""
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
        lines = ["* written by benches/solsic_bench.py for this run folder",
                 "set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                 "setcs sourcepath = ( $sourcepath %s %s )" % (models, ROOT)]
        for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            lines.append("osdi " + os.path.join(osdi, m))
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write("\n".join(lines) + "\n")

    def deck(self, title, params, control, extra="", solver=None, harness=HARNESS):
        """A deck: corner header, cells, core, harness, parameter overrides, extra lines, control;
        solver in place of the run's own (probe_solver)."""
        p = " ".join("%s=%s" % (k, _fmt(v)) for k, v in params.items())
        surroundings = open(harness).read().replace("design/offcore/", OFFCORE + "/")
        return "\n".join([
            "* " + title,
            ".include " + self.header,
            ".include " + self.netlist,
            ".include " + CORE,
            surroundings,
            (".param " + p) if p else "",
            extra,
            # the whole core's operating point: no use to another harness's circuit
            self.nodeset if harness == HARNESS else "",
            # the same options as the configuration's [spice] (gear, reltol, rshunt, klu: see there),
            # but for the solver that probe_solver may change
            ".options method=gear reltol=1e-4 rshunt=1e12 " + (solver or self.solver),
            ".control",
            control,
            ".endc",
            ".end", ""])

    def guess(self, params, extra=""):
        """Operating point of the run's own circuit, kept as .nodeset lines for its later decks.
        Newton alone fails on the whole core and ngspice falls back to gmin stepping, about twice the
        time of an operating point started here. The nodesets are released once the point is found,
        so the answer of a later deck does not depend on them."""
        self.guesses += 1
        name = "guess%d" % self.guesses
        self.nodeset = ""
        self.run(name, self.deck("operating-point guess", params, "op\nprint all > %s.txt\n" % name, extra))
        printed = open(os.path.join(self.dir, name + ".txt")).read()
        self.nodeset = nodeset_lines(printed)
        self.guessed = node_voltages(printed)

    def probe_solver(self):
        """One operating point from the nodesets under KLU. At some mismatch samples Newton does not
        converge there under KLU, even from the same point, and every operating point falls back to
        gmin stepping (about 25 s each), while the default solver converges at once: the run's later
        decks then take the default solver."""
        if not self.nodeset:
            fail("probe_solver: no operating-point guess yet")
        self.run("probe", self.deck("solver probe", {"sic": 1}, "op\n"))
        log_text = open(os.path.join(self.dir, "probe.log"), errors="replace").read()
        if re.search(r"gmin stepping", log_text, re.I):
            self.solver = "sparse"
            log("probe_solver: Newton failed under KLU from the nodesets; the default solver from here on")
        return self.solver

    def run(self, name, text, timeout=1800):
        """Run one deck; return {key: [values]} from its RES lines."""
        sp = os.path.join(self.dir, name + ".sp")
        lg = os.path.join(self.dir, name + ".log")
        with open(sp, "w") as f:
            f.write(text)
        before = _child_cpu()
        try:
            r = subprocess.run(["ngspice", "-b", name + ".sp", "-o", name + ".log"], cwd=self.dir,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.PIPE, timeout=timeout)
        except subprocess.TimeoutExpired:
            fail("%s: ngspice timed out after %d s" % (name, timeout))
        self.cpu += _child_cpu() - before
        log("%s: %.1f s of CPU, %.1f s in this run's decks" % (name, _child_cpu() - before, self.cpu))
        out = open(lg, errors="replace").read() if os.path.exists(lg) else ""
        bad = [l for l in out.splitlines() if _is_error(l)]
        if r.returncode != 0 or bad:
            fail("%s: ngspice exit %d; %s (log %s)" % (name, r.returncode,
                 "; ".join(bad[:5]) or r.stderr.decode(errors="replace")[-300:], lg))
        res = {}
        for l in out.splitlines():
            m = re.match(r"^RES\s+(\S+)\s+(\S+)\s*$", l.strip())
            if m:
                try:
                    v = float(m.group(2))
                except ValueError:
                    fail("%s: unparsed result line %r" % (name, l))
                if math.isnan(v) or math.isinf(v):
                    fail("%s: result %s is %s" % (name, m.group(1), m.group(2)))
                res.setdefault(m.group(1), []).append(v)
        return res


def _child_cpu():
    """User and system seconds of the finished child processes."""
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


def bits(code, n):
    return [(abs(code) >> k) & 1 for k in range(n)]


# vdd as the harness sets it, for the pin levels below
PIN_LEVEL = "let vdd_level = @vvdd[dc]\n"


def pin_lines(d, i, q):
    """Control lines that set the step and code pins of the harness at vdd_level. A changed DC
    source needs no reset: alterparam with reset parses the whole deck again, which took two thirds
    of each code's time with the extracted array."""
    if not (0 <= d <= 31 and abs(i) <= 63 and abs(q) <= 63) or int(d) != d or int(i) != i or int(q) != q:
        fail("pins: step %r, code %r, %r out of range" % (d, i, q))
    levels = [("vd%d" % k, b) for k, b in enumerate(bits(d, 5))]
    levels.append(("visg", 1 if i < 0 else 0))
    levels += [("vim%d" % k, b) for k, b in enumerate(bits(i, 6))]
    levels.append(("vqsg", 1 if q < 0 else 0))
    levels += [("vqm%d" % k, b) for k, b in enumerate(bits(q, 6))]
    return "".join("alter @%s[dc] = %d * vdd_level\n" % (name, b) for name, b in levels)


# The code pins, the VM's own nodes and the divider's switched nodes move with the code or the
# step; a nodeset left on them from another code or step sends Newton back to gmin stepping (every
# step of the characterisation at ss_hot while the divider's nodes were kept).
MOVES_WITH_CODE = re.compile(r"^(dstep\d|[iq]_sgn|[iq]_mag\d|sic_en)$|^xcore\.x(vm|cdiv)\.")


def node_voltages(printed):
    """{node: volts} from ngspice's 'print all' of an operating point, node voltages only."""
    got = {}
    for line in printed.splitlines():
        m = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if not m:
            continue
        node, value = m.groups()
        if "#" in node or "(" in node or node.startswith("@"):
            continue
        try:
            v = float(value)
        except ValueError:
            fail("operating-point guess: unparsed value %r" % line)
        if math.isnan(v) or math.isinf(v):
            fail("operating-point guess: %s is %s" % (node, value))
        got[node] = v
    return got


def nodeset_lines(printed):
    """.nodeset lines from ngspice's 'print all' of an operating point: node voltages only, and
    none that moves with the code."""
    pairs = ["v(%s)=%.6g" % (n, v) for n, v in node_voltages(printed).items()
             if not MOVES_WITH_CODE.match(n)]
    if len(pairs) < 10:
        fail("operating-point guess: %d node voltages read" % len(pairs))
    return "\n".join(".nodeset " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def _fmt(v):
    return repr(v) if isinstance(v, float) else str(v)


# A "singular matrix" warning of the first Newton attempt is followed by gmin stepping; it is not an
# error by itself: a run that failed leaves results missing, and the caller requires every result.
_ERR = re.compile(r"(^error|\berror:|fatal|timestep too small|no convergence|"
                  r"transient op|could not find|unknown (sub)?circuit|too few|aborted|"
                  r"failed)", re.I)
_OK = re.compile(r"(gmin stepping completed|source stepping completed|"
                 r"has been deleted|Warning: .*unused)", re.I)


def _is_error(line):
    return bool(_ERR.search(line)) and not _OK.search(line)


def need(res, key, n=None):
    if key not in res:
        fail("result %s missing from the simulation" % key)
    v = res[key]
    if n is not None and len(v) != n:
        fail("result %s has %d values, expected %d" % (key, len(v), n))
    return v


def phasor(res, key, i=0):
    return complex(need(res, key + "_re")[i], need(res, key + "_im")[i])


def echo_complex(key, expr):
    """Control lines that echo a complex .ac value as two RES lines."""
    return ("let tmp_re = real(%s)\nlet tmp_im = imag(%s)\n"
            "echo \"RES %s_re $&tmp_re\"\necho \"RES %s_im $&tmp_im\"\n") % (expr, expr, key, key)


def echo_real(key, expr):
    return "let tmp_r = %s\necho \"RES %s $&tmp_r\"\n" % (expr, key)


def read_raw(path):
    """ngspice binary raw file of real data (transient, noise): {vector name: array of values}."""
    import numpy as np
    if not os.path.isfile(path):
        fail("missing " + path)
    with open(path, "rb") as f:
        blob = f.read()
    k = blob.find(b"Binary:\n")
    if k < 0:
        fail("raw file %s has no binary section" % path)
    nvar = npts = None
    names, invars = [], False
    for l in blob[:k].decode(errors="replace").splitlines():
        if l.startswith("No. Variables:"):
            nvar = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            invars = True
        elif invars and l.strip():
            names.append(l.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        fail("raw file %s: unparsed header" % path)
    body = blob[k + 8:k + 8 + 8 * nvar * npts]
    if len(body) != 8 * nvar * npts:
        fail("raw file %s is short" % path)
    data = np.frombuffer(body, dtype="<f8")
    data = data.reshape(npts, nvar)
    return {n: data[:, i] for i, n in enumerate(names)}


def read_wrdata(path, ncols):
    """Columns of a wrdata file (time value pairs); returns time and the values."""
    t, cols = [], [[] for _ in range(ncols)]
    with open(path) as f:
        for line in f:
            s = line.split()
            if not s:
                continue
            try:
                nums = [float(x) for x in s]
            except ValueError:
                fail("unparsed line in %s: %r" % (path, line[:80]))
            if len(nums) != 2 * ncols:
                fail("%s: expected %d columns, got %d" % (path, 2 * ncols, len(nums)))
            t.append(nums[0])
            for k in range(ncols):
                cols[k].append(nums[2 * k + 1])
    if len(t) < 16:
        fail("%s: too few points (%d)" % (path, len(t)))
    return t, cols


def tone(t, v, f, t0, t1):
    """Complex amplitude (peak) of v at frequency f over [t0, t1] (whole periods), trapezoidal. The
    segments that the window's edges cut are cut there too (v linear between its points): a window
    that dropped them read the amplitude up to one time step's share of the window low."""
    acc = 0j
    n = 0
    w = -2j * math.pi * f
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        dt = t[k] - t[k - 1]
        va = v[k - 1] + (v[k] - v[k - 1]) * (a - t[k - 1]) / dt
        vb = v[k - 1] + (v[k] - v[k - 1]) * (b - t[k - 1]) / dt
        acc += 0.5 * (va * cmath.exp(w * a) + vb * cmath.exp(w * b)) * (b - a)
        n += 1
    if n < 16 or t[0] > t0 + 1e-15 or t[-1] < t1 - 1e-15:
        fail("too few points in the measuring window, or the window outside the run")
    return 2 * acc / (t1 - t0)


def db(x):
    if x <= 0:
        fail("non-positive value where a magnitude was expected")
    return 20 * math.log10(x)


def figure(name, value):
    if value is None or math.isnan(value) or math.isinf(value):
        fail("figure %s has no value" % name)
    print("%s = %.6g" % (name, value), flush=True)
