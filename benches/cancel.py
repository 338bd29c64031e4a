"""Carrier cancellation at one frequency (benches cancel_860, cancel_915, cancel_960)."""
import argparse
import math

from solsic_bench import Env, figure, log, fail, read_wrdata, tone, db, rx_emf_peak_per_side
from trim import Trim
from pick import model_pick

# Periods of the transients (reference at code 0, then at the selected code) and of their reading
# windows. The output is read over the last window and must have stopped moving against the window
# before, else the run is made twice as long, once: by SETTLED of itself, or at the code by
# SETTLED_CARRIER of the reference's output. At code 0 the output is within 0.3% of its 16-period
# value after 8 periods at every corner (run at a0f9c2d). At the code, the residue drifts for tens of
# periods while the RX port's DC block recharges through the LNA's feedback resistor, by about 0.1
# mV over four periods against a 200 mV carrier whatever the code: a deep null can't settle to 3% of
# itself, so the carrier bounds it there, and the larger residue of the two windows counts.
REF = (8, 3)
SEL = (16, 4)
SETTLED = 0.03
SETTLED_CARRIER = 0.001


def settled(last, before, carrier=None):
    """Whether the output stopped moving between two windows, and its move relative to itself and
    to the carrier (None without one)."""
    if not abs(last) > 0 or (carrier is not None and not abs(carrier) > 0):
        fail("settling: a zero phasor")
    step = abs(last - before)
    own = step / abs(last)
    of_carrier = None if carrier is None else step / abs(carrier)
    ok = own <= SETTLED or (of_carrier is not None and of_carrier <= SETTLED_CARRIER)
    return ok, own, of_carrier


def larger(a, b):
    """The phasor of the larger magnitude (the residue that counts)."""
    return a if abs(a) >= abs(b) else b


def smaller(a, b):
    """The phasor of the smaller magnitude (the reference that counts)."""
    return a if abs(a) <= abs(b) else b


def transient(env, name, f, d, i, q, vtap, vrx, phrx, length, carrier=None):
    """Output phasors over the last window and the one before, the tap pin's over the last, and the
    output's move relative to the carrier (to itself without one); a run that has not settled is
    repeated twice as long, once. length is the periods of the run and of its window."""
    T = 1.0 / f
    first, window = length
    for periods in (first, 2 * first):
        tstop = periods * T
        data = name + ".txt"
        ctl = ("save out_p out_n tap_p\n"
               "tran %.12g %.12g 0 %.12g\n" % (T / 50, tstop, T / 40) +
               "wrdata %s v(out_p) v(out_n) v(tap_p)\n" % data +
               "echo \"RES done 1\"\n")
        params = {"frf": f, "sic": 1, "dstep": d, "icode": i, "qcode": q,
                  "vtap": vtap, "vrx": vrx, "phrx": phrx}
        # KLU even where probe_solver chose the default solver: a transient's one operating point may
        # fall back to gmin stepping, and its time steps take half the time under KLU
        env.run(name, env.deck(name, params, ctl, solver="klu"))
        t, (op, on, tp) = read_wrdata(env.dir + "/" + data, 3)
        vo = [a - b for a, b in zip(op, on)]
        last = tone(t, vo, f, tstop - window * T, tstop)
        before = tone(t, vo, f, tstop - 2 * window * T, tstop - window * T)
        ok, own, of_carrier = settled(last, before, carrier)
        log("%s: %d periods, output moved %.2f%% over the last window%s" % (
            name, periods, 100 * own, "" if of_carrier is None else ", %.3f%% of the carrier" % (100 * of_carrier)))
        if ok:
            return last, before, tone(t, tp, f, tstop - window * T, tstop), own if of_carrier is None else of_carrier
    fail("%s: the output still moved %.1f%% between the last two windows of %d periods"
         % (name, 100 * own, window))


def leak_change(leak_ac, leak_tran):
    """Percent change of the leak at out (code 0) from .ac to the transient: the LNA's own
    compression at the carrier's level. Magnitudes only, as the two analyses' phase references
    differ."""
    if not abs(leak_ac) > 0 or not abs(leak_tran) > 0:
        fail("leak comparison: a zero phasor")
    return 100 * (abs(leak_tran) / abs(leak_ac) - 1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--freq", type=float, required=True)
    ap.add_argument("--phase", type=float, required=True, help="interference phase against the tap (deg)")
    ap.add_argument("--power", type=float, default=-20.0, help="available interference power (dBm)")
    ap.add_argument("--pick", choices=("model", "trim"), default="model",
                    help="code selection: the model's, or the trim search's kept for comparison")
    a = ap.parse_args()
    env = Env()
    env.guess({"frf": a.freq, "sic": 1})
    name = "c%d" % round(a.freq / 1e6)
    tr = Trim(env, a.freq, a.phase, a.power, name)
    predicted = None
    if a.pick == "model":
        d, i, q, tr.in_range, predicted = model_pick(env, a.freq, a.phase, a.power, name)
        tr.at_code(d, i, q)
    else:
        d, i, q = tr.run()
    if not tr.in_range:
        log("%s: the leak is beyond full scale at the least attenuating step; code clipped" % name)
    # .ac at +-1 LSB on each axis (the selected code itself counts only in transient, the stricter
    # reading of the Definitions); the .ac figure at the selected code is printed for reference.
    ac_best = max(tr.cancel_ac(p) for p in tr.plusminus[1:])
    ac_sel = tr.cancel_ac(tr.sel)
    vtap = tr.tap_emf(d)
    phrx = tr.rx_phase(d)
    vrx = rx_emf_peak_per_side(a.power)
    # of each transient's last two windows, the reading that gives the lesser cancellation
    last, before, ref_pin, ref_moved = transient(env, name + "_tran_ref", a.freq, d, 0, 0, vtap, vrx, phrx, REF)
    ref_o = smaller(last, before)
    last, before, sel_pin, sel_moved = transient(env, name + "_tran_sel", a.freq, d, i, q, vtap, vrx, phrx,
                                                 SEL, carrier=ref_o)
    sel_o = larger(last, before)
    tran_db = db(abs(ref_o)) - db(abs(sel_o))

    # the canceller path's own large-signal error is not separable here: out swings fully at code 0
    # and hardly at the selected code
    leak_ls = leak_change(tr.out[tr.ref], ref_o)

    figure("cancel_db", max(tran_db, ac_best))
    figure("cancel_tran_db", tran_db)
    figure("cancel_ac_db", ac_best)
    figure("cancel_ac_sel_db", ac_sel)
    figure("code_i", i)
    figure("code_q", q)
    figure("dstep", d)
    figure("in_range", 1 if tr.in_range else 0)
    figure("tap_pin_v", abs(sel_pin))
    figure("ref_out_mv", 1e3 * abs(ref_o))
    figure("ac_batches", tr.batches)
    figure("tran_ref_moved_pct", 100 * ref_moved)
    figure("tran_sel_moved_carrier_pct", 100 * sel_moved)
    figure("leak_ls_change_pct", leak_ls)
    if predicted is not None:
        figure("model_cancel_db", predicted)


if __name__ == "__main__":
    main()
