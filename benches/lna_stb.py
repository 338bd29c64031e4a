"""lna_stb: loop gains of the LNA halves and of the DC path's common-mode loop by double injection.
T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection at the core's 0 V probe."""
import os
import sys

from solsic_bench import Env, log

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stb_post  # noqa: E402

# One deck per state of the canceller, each from an operating point of its own state: from a single
# operating point the other state's analyses fell back to gmin stepping, about 20 s each.
STATES = (("dis", {"sic": 0, "icode": 0, "qcode": 0}), ("en", {"sic": 1, "icode": 63, "qcode": 63}))

# the current injections at the LNA inputs, beside the core's voltage probes
INJECT = "Iinjp 0 rx_p dc 0 ac 0\nIinjn 0 rx_n dc 0 ac 0\n"
SAVE = ("save rx_p rx_n xcore.fb_p xcore.fb_n xcore.cmd xcore.cmg i(v.xcore.vfbp) i(v.xcore.vfbn) "
        "i(v.xcore.vcmg)\n")

# The sweep starts at 10 Hz, below the range the stability row names, so that the common-mode loop's
# dominant pole and the self-bias loop's crossings under 10 MHz are judged too.
SWEEP = "ac dec 10 10 20g\n"


def loop(name, vsrc, isrc, vin, vout, n):
    """Control lines of one double injection; the analyses are the deck's n-th and n+1-th."""
    return (
        "alter @%s[acmag]=1\n" % vsrc + SWEEP +
        "let tv = -v(%s)/v(%s)\n" % (vout, vin) +
        "alter @%s[acmag]=0\nalter @%s[acmag]=1\n" % (vsrc, isrc) + SWEEP +
        "let ti = -i(%s)/(1 + i(%s))\n" % (vsrc, vsrc) +
        "let t = (ac%d.tv*ti - 1)/(ac%d.tv + ti + 2)\n" % (n, n) +
        "wrdata stb_%s.txt t\n" % name +
        "alter @%s[acmag]=0\n" % isrc)


def main():
    env = Env()
    for state, params in STATES:
        env.guess(params, INJECT)
        ctl = SAVE
        ctl += loop(state + "_p", "v.xcore.vfbp", "iinjp", "rx_p", "xcore.fb_p", 1)
        ctl += loop(state + "_n", "v.xcore.vfbn", "iinjn", "rx_n", "xcore.fb_n", 3)
        ctl += loop("cm_" + state, "v.xcore.vcmg", "i.xcore.icmg", "xcore.cmg", "xcore.cmd", 5)
        env.run("stb_" + state, env.deck("lna_stb, canceller " + state, params, ctl, INJECT))
        log("lna_stb: state %s done" % state)
    stb_post.main()


if __name__ == "__main__":
    main()
