"""The canceller model in Icarus: compiled once per run folder, evaluated at a list of cases."""
import os
import re
import subprocess

MODEL = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(MODEL, "solsic_model.sv"), os.path.join(MODEL, "solsic_model_run.sv")]
RES = re.compile(r"^RES (\S+) (\S+) (\S+)$")


class ModelError(Exception):
    pass


def compile_model(folder):
    """iverilog -g2012 into folder/solsic_model.vvp; returns its path."""
    out = os.path.join(folder, "solsic_model.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", out] + SOURCES, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(out):
        raise ModelError("iverilog failed: " + (r.stderr or r.stdout).strip())
    return out


def gains(vvp, params, cases, folder):
    """Path gain per case from the model: cases is a list of (name, freq, dstep, icode, qcode);
    returns {name: complex}. Every case must come back, once."""
    path = os.path.join(folder, "model_cases.txt")
    with open(path, "w") as fh:
        for name, f, d, i, q in cases:
            fh.write("%s %.6e %d %d %d\n" % (name, f, d, i, q))
    r = subprocess.run(["vvp", "-n", vvp, "+params=" + params, "+cases=" + path],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError("the model failed: " + (r.stderr or r.stdout).strip())
    got = {}
    for line in r.stdout.splitlines():
        m = RES.match(line.strip())
        if not m:
            continue
        if m.group(1) in got:
            raise ModelError("case %s came back twice" % m.group(1))
        try:
            got[m.group(1)] = complex(float(m.group(2)), float(m.group(3)))
        except ValueError:
            raise ModelError("unparsed model line %r" % line)
    missing = [c[0] for c in cases if c[0] not in got]
    if missing:
        raise ModelError("the model returned no gain for " + ", ".join(missing))
    return got
