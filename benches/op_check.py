"""Post script of the plain decks: fail the run when ngspice did not converge on an operating point."""
import os
import re
import runpy
import sys

BAD = re.compile(r"(transient op started|source stepping failed|gmin stepping failed|timestep too small)", re.I)


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not os.path.isfile(log):
        print("POST FAILED: no run.log in the run folder", file=sys.stderr)
        sys.exit(1)
    bad = [l.strip() for l in open(log, errors="replace") if BAD.search(l)]
    if bad:
        print("POST FAILED: the operating point did not converge: " + "; ".join(bad[:4]), file=sys.stderr)
        sys.exit(1)
    print("op_checked = 1", flush=True)
    if len(sys.argv) == 3 and sys.argv[1] == "--then":
        sys.argv = [sys.argv[2]]
        runpy.run_path(sys.argv[0], run_name="__main__")


if __name__ == "__main__":
    main()
