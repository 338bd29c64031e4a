"""Flattening of the solsic netlists: every kit device of the core with its flat name and nets."""
import os
import re

KIT = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv",
       "rppd": "res", "cap_cmim": "cap", "inductor3": "ind"}


def _lines(path, seen=None):
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    out = []
    for raw in open(path, errors="replace"):
        l = raw.rstrip("\n")
        if l.startswith("+") and out:
            out[-1] += " " + l[1:]
            continue
        m = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', l, re.I)
        if m:
            inc = m.group(1)
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            if os.path.isfile(inc):
                out.extend(_lines(inc, seen))
            continue
        out.append(l)
    return out


def parse(paths):
    subs = {}
    cur = None
    for p in paths:
        for l in _lines(p):
            s = l.split("*", 1)[0].split(";", 1)[0].strip() if not l.lstrip().startswith("*") else ""
            if not s:
                continue
            t = s.split()
            k = t[0].lower()
            if k == ".subckt":
                ports = [x.lower() for x in t[2:] if "=" not in x]
                cur = subs[t[1].lower()] = {"ports": ports, "inst": []}
            elif k.startswith(".ends"):
                cur = None
            elif cur is not None and k[0] == "x":
                words = [x.lower() for x in t[1:] if "=" not in x]
                params = dict(x.lower().split("=", 1) for x in t[1:] if "=" in x)
                cur["inst"].append((k, words[:-1], words[-1], params))
    return subs


def flatten(subs, top, nets, prefix):
    """Yield (flat name, kind, model, nets, params) of kit devices below instance `prefix`."""
    s = subs[top]
    if len(nets) != len(s["ports"]):
        raise ValueError("%s: %d nets for %d ports" % (prefix, len(nets), len(s["ports"])))
    pmap = dict(zip(s["ports"], nets))

    def net(n):
        if n in ("0", "gnd"):
            return "0"
        return pmap.get(n, prefix + "." + n)

    for name, conns, model, params in s["inst"]:
        flat = prefix + "." + name
        c = [net(n) for n in conns]
        if model in KIT:
            yield flat, KIT[model], model, c, params
        elif model in subs:
            yield from flatten(subs, model, c, flat)
        else:
            raise ValueError("unknown subcircuit %s in %s" % (model, flat))


CORE_NETS = ("vdd vddh 0 rx_p rx_n out_p out_n tap_p tap_n ibias sic_en dstep0 dstep1 dstep2 dstep3 "
             "dstep4 i_sgn i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5 q_sgn q_mag0 q_mag1 q_mag2 "
             "q_mag3 q_mag4 q_mag5").split()


def core_devices(netlist, core):
    subs = parse([netlist, core])
    if "solsic_core" not in subs:
        raise ValueError("no solsic_core subcircuit")
    return list(flatten(subs, "solsic_core", CORE_NETS, "xcore"))


PAIR_GATE = re.compile(r"^xcore\.g([iq])_[pn]$")
TAIL_GATE = re.compile(r"^xcore\.xvm\.(?:.*_)?([iq])_t[sc]\d$")


def vm_roles(devices):
    """The VM's pair and tail devices, schematic or extracted: [(flat name, role, axis)]. A pair
    device has out on one side and a polyphase output at its gate; a tail has vss on one side and a
    slice's tail-gate net at its gate. Source and drain may come either way round from extraction."""
    roles = []
    for name, kind, model, nets, _ in devices:
        if not name.startswith("xcore.xvm.") or model != "sg13_lv_nmos":
            continue
        d, g, s, _ = nets
        pair, tail = PAIR_GATE.match(g), TAIL_GATE.match(g)
        if pair and {d, s} & {"out_p", "out_n"}:
            roles.append((name, "pair", pair.group(1)))
        elif tail and "0" in (d, s):
            roles.append((name, "tail", tail.group(1)))
    return roles
