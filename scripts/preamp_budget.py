#!/usr/bin/env python3
# ==========================================================================
# preamp_budget.py   preamplifier output capacitance, itemised at slow
# ==========================================================================
"""Usage: python3 scripts/preamp_budget.py RUN_FOLDER EXTRACTED OUT_MD

RUN_FOLDER is a slow-corner run folder of the memory bench (run.sp and
cells.spice, pt_disc extracted). The script writes op/run.sp there: the
bench's circuit at its threshold with an operating point and an AC run, and
reads from ngspice the terminal capacitances of every device on outp and
outn, the pair's gm, the differential gain and its 3 dB time constant.
Wiring capacitance comes from the C lines of EXTRACTED. OUT_MD gets the
table and tau = A * C_out / gm_in beside the simulated time constant.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import MeasError  # noqa: E402

NODES = ("outp", "outn")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KEYS = ("cdd", "cgdol", "cjd", "css", "cgsol", "cjs", "cgg", "gm")

# A device on outp or outn, named by its gate net and the terminal on the node
ROLES = [
    ("sg13_lv_pmos", "gate", None,  "latch input (xm1, xm2), gate"),
    ("sg13_lv_pmos", "drain", "gn", "input pair (xmp, xmn), drain"),
    ("sg13_lv_pmos", "drain", "gp", "input pair (xmp, xmn), drain"),
    ("sg13_lv_nmos", "drain", None, "bleed sink or DAC switch, drain"),
    ("rppd",         "end",   None, "upper load resistor (xlp, xln), body"),
]


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk])?", text.lower())
    if not match:
        raise MeasError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_netlist(path):
    """Devices (name, model, nets) and wiring capacitors of pt_disc."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    devices, wiring = [], {n: {} for n in NODES}
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        if t[0][0] in "Xx":
            model = next((w for w in t if w in MOS or w == "rppd"), None)
            if model is None:
                continue
            nets = t[1:t.index(model)]
            devices.append((t[0], model, [n.lower() for n in nets]))
        elif t[0][0] in "Cc" and len(t) >= 4:
            a, b, value = t[1].lower(), t[2].lower(), number(t[3])
            for node in NODES:
                if node in (a, b):
                    other = b if a == node else a
                    wiring[node][other] = wiring[node].get(other, 0.0) + value
    if not devices:
        raise MeasError(f"{path}: no devices found")
    return devices, wiring


def middle_wiring(path):
    """Wiring capacitance on the middle nodes mp and mn, to every net."""
    totals = {"mp": 0.0, "mn": 0.0}
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) >= 4 and t[0][0] in "Cc":
                for node in totals:
                    if node in (t[1].lower(), t[2].lower()):
                        totals[node] += number(t[3])
    return totals


def role(model, nets, node):
    """Which terminal of the device sits on node, and the device's role."""
    if model == "rppd":
        if node in nets[:2]:
            return "end", ROLES[4][3]
        return None, None
    drain, gate, source = nets[0], nets[1], nets[2]
    if gate == node:
        return "gate", ROLES[0][3] if model == "sg13_lv_pmos" else "NMOS gate"
    if node in (drain, source):
        term = "drain" if node == drain else "source"
        for r_model, r_term, r_gate, label in ROLES[1:4]:
            if r_model == model and (r_gate is None or r_gate == gate):
                return term, label
        return term, f"{model} with gate {gate}"
    return None, None


def deck(folder, probes):
    """The bench's circuit with an operating point and an AC run."""
    with open(os.path.join(folder, "run.sp")) as f:
        text = f.read()
    if ".control" not in text:
        raise MeasError(f"{folder}/run.sp: no control section")
    body = text[:text.index(".control")]
    body = body.replace(".include cells.spice", f".include {os.path.join(folder, 'cells.spice')}")
    body = re.sub(r"^vinp\s+inpsrc\s+0\s+pwl\(.*?\)\s*$", "vinp inpsrc 0 dc {vtr} ac 1",
                  body, flags=re.S | re.M)
    body = re.sub(r"^vclk\s.*$", "vclk clksrc 0 dc 0", body, flags=re.M)
    control = [".control", "set num_threads=1", "op", "let vt = v(vref) + 0.02",
               "alterparam vth_v = $&vt", "alterparam vtr = $&vt", "reset", "op"]
    for p in probes:
        control.append("print " + " ".join(f"@{p}[{k}]" for k in KEYS))
    control += ["ac dec 50 1e5 1e10", "let a = mag(v(xdisc.outp) - v(xdisc.outn))",
                "let a0 = a[0]", "let ac3 = a0/sqrt(2)", "meas ac f3 when a=ac3 fall=1",
                "print a0 f3", ".endc", ".end"]
    out = os.path.join(folder, "op")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "run.sp"), "w") as f:
        f.write(body + "\n".join(control) + "\n")
    return out


def spice_init(folder):
    """The signoff output's spice folder (models' .spiceinit) above FOLDER."""
    path = os.path.abspath(folder)
    while path != os.path.dirname(path):
        if os.path.isfile(os.path.join(path, "spice", ".spiceinit")):
            return os.path.join(path, "spice")
        path = os.path.dirname(path)
    raise MeasError(f"{folder}: no spice/.spiceinit above it")


def show_value(log, probe, key):
    """A value that 'print @PROBE[KEY]' printed."""
    match = re.search(rf"^@{re.escape(probe)}\[{key}\]\s*=\s*(\S+)\s*$", log, flags=re.M)
    if not match:
        raise MeasError(f"no @{probe}[{key}] in the log")
    return float(match.group(1))


def main(folder, extracted, out_md):
    devices, wiring = read_netlist(extracted)
    mid = middle_wiring(extracted)
    items = []
    for name, model, nets in devices:
        for node in NODES:
            term, label = role(model, nets, node)
            if term and model in MOS:
                items.append((node, f"n.xdisc.{name.lower()}.n{model}", term, label))
    pair = [n for n, m, nets in devices if m == "sg13_lv_pmos" and nets[1] in ("gp", "gn")
            and (nets[0] in NODES or nets[2] in NODES)]
    if len(pair) != 2:
        raise MeasError(f"{extracted}: {len(pair)} input-pair devices on outp/outn, expected 2")
    probes = sorted({p for _, p, _, _ in items} | {f"n.xdisc.{pair[0].lower()}.nsg13_lv_pmos"})
    run_dir = deck(folder, probes)
    env = dict(os.environ, SPICE_USERINIT_DIR=spice_init(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, flags=re.M | re.I):
        raise MeasError(f"{run_dir}/run.log: ngspice failed")

    table = {}
    for node, probe, term, label in items:
        if term == "gate":
            c = show_value(log, probe, "cgg") + show_value(log, probe, "cgsol") + show_value(log, probe, "cgdol")
        elif term == "drain":
            c = show_value(log, probe, "cdd") + show_value(log, probe, "cgdol") + show_value(log, probe, "cjd")
        else:
            c = show_value(log, probe, "css") + show_value(log, probe, "cgsol") + show_value(log, probe, "cjs")
        table[(node, label)] = table.get((node, label), 0.0) + abs(c)
    gm = show_value(log, f"n.xdisc.{pair[0].lower()}.nsg13_lv_pmos", "gm")
    a0 = float(re.search(r"^a0\s*=\s*(\S+)", log, flags=re.M).group(1))
    f3 = float(re.search(r"^f3\s*=\s*(\S+)", log, flags=re.M).group(1))

    lines = ["<!-- generated by scripts/preamp_budget.py (make preamp-budget) -->", "",
             "# Preamplifier output capacitance at slow", "",
             "The preamplifier of pt_disc settles with tau = A * C_out / gm_in. The",
             "table itemises C_out of each output at the slow corner (ss, 1.08 V, -20 C,",
             "wcs passives) on the extracted core: device terminals from the operating",
             "point at the threshold (intrinsic, overlap and junction capacitance that",
             "ngspice prints for each device), wiring from the extracted netlist. The",
             "rppd body capacitance is inside the resistor model and is not listed. The",
             "gain and bandwidth are those of INP to OUTP - OUTN, VTH held.", "",
             "| item | outp, fF | outn, fF |", "|---|---|---|"]
    labels = sorted({label for _, label in table})
    totals = {n: 0.0 for n in NODES}
    for label in labels:
        row = [table.get((n, label), 0.0) for n in NODES]
        for n, v in zip(NODES, row):
            totals[n] += v
        lines.append(f"| {label} | " + " | ".join(f"{v * 1e15:.1f}" for v in row) + " |")
    for kind, pick in (("wiring to outn or outp (counted once a side)", lambda o: o in NODES),
                       ("wiring to VSS and VDD", lambda o: o in ("vss", "vdd")),
                       ("wiring to other nets", lambda o: o not in NODES + ("vss", "vdd"))):
        row = [sum(v for o, v in wiring[n].items() if pick(o)) for n in NODES]
        for n, v in zip(NODES, row):
            totals[n] += v
        lines.append(f"| {kind} | " + " | ".join(f"{v * 1e15:.1f}" for v in row) + " |")
    lines.append("| total | " + " | ".join(f"{totals[n] * 1e15:.1f}" for n in NODES) + " |")
    c_out = max(totals.values())
    tau_est = a0 * c_out / gm
    tau_sim = 1.0 / (2 * 3.141592653589793 * f3)
    lines += ["", "The figures that set the time constant are given below.", "",
              "| figure | value |", "|---|---|",
              f"| gain A, INP to OUTP - OUTN (AC, 100 kHz) | {a0:.2f} |",
              f"| gm_in of one pair device | {gm * 1e6:.1f} uS |",
              f"| C_out, larger output | {c_out * 1e15:.1f} fF |",
              f"| A * C_out / gm_in | {tau_est * 1e9:.2f} ns |",
              f"| tau of the simulated 3 dB bandwidth | {tau_sim * 1e9:.2f} ns |", "",
              "The simulated bandwidth also holds what the itemised C_out leaves out: the",
              "INP network (2 kOhm, the input switch and the 30 fF input capacitor), the",
              "rppd bodies and the middle nodes MP and MN, whose capacitance "
              f"({mid['mp'] * 1e15:.0f} and {mid['mn'] * 1e15:.0f} fF of wiring)",
              "shunts the lower resistor halves.", ""]
    with open(out_md, "w") as f:
        f.write("\n".join(lines))
    print(f"preamp_budget: C_out {c_out * 1e15:.1f} fF, A {a0:.2f}, tau {tau_est * 1e9:.2f} ns "
          f"(simulated {tau_sim * 1e9:.2f} ns)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except MeasError as e:
        sys.exit(f"preamp_budget.py: {e}")
