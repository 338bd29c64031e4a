"""Saturation margins of the VM's pair and tail devices at code 0 and at full code."""
from solsic_bench import Env, figure, log, fail, need
from netlist_walk import core_devices, vm_roles
from solsic_bench import CORE as CORE_PATH

# code 0: every pair at half current; full code on both axes: the straight pairs at full current
STATES = (("code0", 0, 0), ("full", 63, 63))


def least(values, names):
    """Least value and its device."""
    if not values or len(values) != len(names):
        fail("margins: %d values for %d devices" % (len(values), len(names)))
    k = min(range(len(values)), key=lambda j: values[j])
    return values[k], names[k]


def conducting(keys, currents):
    """The devices that carry at least a tenth of the largest current among them: at full code the
    crossed pairs and their tails are off, and an off device's margin means nothing."""
    if not currents or len(keys) != len(currents) or not max(currents) > 0:
        fail("margins: no device carries current")
    top = max(currents)
    return [k for k, c in zip(keys, currents) if c >= 0.1 * top]


def main():
    env = Env()
    # ngspice cannot address a device below a bus instance (xui1[0]) in @name[param]: in the
    # schematic view the 1-unit slices stand for their axis, which are the same at DC
    roles = [r for r in vm_roles(core_devices(env.netlist, CORE_PATH)) if "[" not in r[0]]
    for role in ("pair", "tail"):
        for axis in ("i", "q"):
            if not any(r[1:] == (role, axis) for r in roles):
                fail("no VM %s device of axis %s in the netlist" % (role, axis))
    log("vm_margins: %d pair and %d tail devices" % (sum(r[1] == "pair" for r in roles),
                                                      sum(r[1] == "tail" for r in roles)))
    env.guess({"sic": 1})
    found = []
    for tag, i, q in STATES:
        # PSP's vsat is vds - vdsat, either way round
        ctl = "op\n" + "".join("echo \"RES m%d $&@n.%s.nsg13_lv_nmos[vsat]\"\n"
                               "echo \"RES i%d $&@n.%s.nsg13_lv_nmos[ids]\"\n" % (k, r[0], k, r[0])
                               for k, r in enumerate(roles))
        res = env.run("vmm_" + tag, env.deck("vm margins " + tag, {"sic": 1, "icode": i, "qcode": q}, ctl))
        for role in ("pair", "tail"):
            sel = [k for k, r in enumerate(roles) if r[1] == role]
            sel = conducting(sel, [abs(need(res, "i%d" % k, 1)[0]) for k in sel])
            vals = [1e3 * need(res, "m%d" % k, 1)[0] for k in sel]
            v, dev = least(vals, [roles[k][0] for k in sel])
            log("vm_margins %s: least %s margin %.1f mV at %s" % (tag, role, v, dev))
            figure("vm_%s_margin_%s_mv" % (role, tag), v)
            found.append(v)
    figure("vm_margin_least_mv", least(found, ["pair code 0", "tail code 0", "pair full", "tail full"])[0])


if __name__ == "__main__":
    main()
