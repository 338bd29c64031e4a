"""Cancellation drift: trim at 27 C at tt, then the same step and code in .ac at 17 C and 37 C."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from solsic_bench import Env, figure, ROOT  # noqa: E402
from trim import Trim  # noqa: E402

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
CELLS = ("lna", "cmfeed", "cdiv", "hvbuf", "ppf", "vm", "bias", "vmbias")


def setup(run, temp):
    os.makedirs(run, exist_ok=True)
    head = os.path.join(run, "header.spice")
    with open(head, "w") as f:
        for lib, sec in (("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
                         ("cornerCAP", "cap_typ")):
            f.write(".lib %s/%s.lib %s\n" % (MODELS, lib, sec))
        f.write(".temp %g\n.param vdd=1.2\n.param vddh=3.3\n" % temp)
    cells = os.path.join(run, "cells.spice")
    with open(cells, "w") as f:
        for c in CELLS:
            f.write(".include %s/build/netlist/%s.spice\n" % (ROOT, c))
    os.environ.update(SIGNOFF_HEADER=head, SIGNOFF_NETLIST=cells, SIGNOFF_DIR=run, SIGNOFF_CORNER="tt")
    return Env()


def main():
    freq, phase = 915e6, 160.0
    base = os.path.join(ROOT, "build", "run_drift")
    tr = Trim(setup(os.path.join(base, "t27"), 27), freq, phase, -20.0, "d27")
    sel = tr.run()
    figure("cancel_27c_db", tr.cancel_ac(sel))
    figure("dstep", sel[0])
    figure("code_i", sel[1])
    figure("code_q", sel[2])
    for temp in (17, 37):
        t = Trim(setup(os.path.join(base, "t%d" % temp), temp), freq, phase, -20.0, "d%d" % temp)
        figure("cancel_%dc_db" % temp, t.cancel_ac(sel))


if __name__ == "__main__":
    main()
