"""The canceller model in Icarus: compiled once per run folder, evaluated at a list of cases."""
import os
import re
import subprocess

MODEL = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(MODEL, "solsic_model.sv"), os.path.join(MODEL, "solsic_model_run.sv")]
RES = re.compile(r"^RES (\S+) (\S+) (\S+)$")
PICK = re.compile(r"^PICK (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


class ModelError(Exception):
    pass


def compile_model(folder):
    """iverilog -g2012 into folder/solsic_model.vvp; returns its path."""
    out = os.path.join(folder, "solsic_model.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", out] + SOURCES, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(out):
        raise ModelError("iverilog failed: " + (r.stderr or r.stdout).strip())
    return out


def _run(vvp, params, lines, folder):
    path = os.path.join(folder, "model_cases.txt")
    with open(path, "w") as fh:
        fh.write("".join(l + "\n" for l in lines))
    r = subprocess.run(["vvp", "-n", vvp, "+params=" + params, "+cases=" + path],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError("the model failed: " + (r.stderr or r.stdout).strip())
    return r.stdout.splitlines()


def _collect(out, pattern, names, convert):
    got = {}
    for line in out:
        m = pattern.match(line.strip())
        if not m:
            continue
        if m.group(1) in got:
            raise ModelError("case %s came back twice" % m.group(1))
        try:
            got[m.group(1)] = convert(m.groups()[1:])
        except ValueError:
            raise ModelError("unparsed model line %r" % line)
    missing = [n for n in names if n not in got]
    if missing:
        raise ModelError("the model returned nothing for " + ", ".join(missing))
    return got


def gains(vvp, params, cases, folder):
    """Path gain per case from the model: cases is a list of (name, freq, dstep, icode, qcode);
    returns {name: complex}. Every case must come back, once."""
    out = _run(vvp, params, ["gain %s %.6e %d %d %d" % c for c in cases], folder)
    return _collect(out, RES, [c[0] for c in cases], lambda v: complex(float(v[0]), float(v[1])))


def outputs(vvp, params, cases, folder):
    """Output phasor per case: cases is a list of (name, freq, sic_en, dstep, icode, qcode, rx EMF,
    tap pin), the phasors differential and complex; returns {name: complex}."""
    lines = ["out %s %.6e %d %d %d %d %.12e %.12e %.12e %.12e" % (n, f, en, d, i, q, e.real, e.imag, t.real, t.imag)
             for n, f, en, d, i, q, e, t in cases]
    out = _run(vvp, params, lines, folder)
    return _collect(out, RES, [c[0] for c in cases], lambda v: complex(float(v[0]), float(v[1])))


def picks(vvp, params, cases, folder):
    """The model's code selection per case: cases is a list of (name, freq, rx EMF, tap pin), both
    differential complex phasors; returns {name: (dstep, icode, qcode, in_range, |out| at code 0,
    |out| at the code)}, both magnitudes at the selected step."""
    lines = ["pick %s %.6e %.12e %.12e %.12e %.12e" % (n, f, e.real, e.imag, t.real, t.imag)
             for n, f, e, t in cases]
    out = _run(vvp, params, lines, folder)
    return _collect(out, PICK, [c[0] for c in cases],
                    lambda v: (int(v[0]), int(v[1]), int(v[2]), int(v[3]), float(v[4]), float(v[5])))


def noise_figures(vvp, params, cases, folder):
    """The LNA's noise figure (dB) per case: cases is a list of (name, freq); returns {name: dB}."""
    out = _run(vvp, params, ["nf %s %.6e" % c for c in cases], folder)
    return _collect(out, RES, [c[0] for c in cases], lambda v: float(v[0]))
