"""Largest collector-emitter voltage of every npn13G2 in the macro through the stress sequence."""

import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}


class NetlistError(Exception):
    pass


# NETLIST

def logical_lines(text):
    """Card lines with continuations joined, comments and blank lines dropped, in lower case."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"(\s;|\s\$\s|^;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse_subcircuits(text):
    """Each subcircuit's ports and its x instances as (name, nodes, subcircuit)."""
    found, current = {}, None
    for line in logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed before {words[1]}")
            if len(words) < 2:
                raise NetlistError("a .subckt card has no name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError("an .ends card closes nothing")
            current = None
        elif words[0].startswith("x") and current is not None:
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"instance {words[0]} in {current} has no subcircuit")
            found[current][1].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def hbt_pins(subcircuits, top, instance, nodes):
    """(device path, collector, base, emitter) of every HBT under one instance of top, with global node names."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, children = subcircuits[top]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance} gives {len(nodes)} nodes to {top}, which has {len(ports)} ports")
    names = dict(zip(ports, nodes))

    def node(local):
        return names.get(local, f"{instance}.{local}")

    found = []
    for name, pins, model in children:
        path = f"{instance}.{name}"
        if model in HBT_MODELS:
            if len(pins) < 3:
                raise NetlistError(f"{path} has fewer than three pins")
            found.append((path, node(pins[0]), node(pins[1]), node(pins[2])))
        elif model in subcircuits:
            found += hbt_pins(subcircuits, model, path, [node(pin) for pin in pins])
    return found


# CASES
# Each case sets the sequence's parameters, any simulator options and its transient. The ramps
# need no RF time step, so only the settled case, which carries the tone, runs at 50 ps. At the
# fast corner 10, 20 and 50 ps gave the same vce_max within 0.1 mV. The largest reverse V_BE,
# which no row holds, reads 14 mV lower at 20 or 50 ps than at 10 ps.
# At the default reltol the ramp case stopped with 'timestep too small' in the PTAT core about
# 10 ns after its enable edge at the fast corner, while the core's nodes moved smoothly, so that
# case runs at 5e-4.
CASES = {
    "ramp": (
        dict(ramp=1, nologic=0, tone=0, t_on="1.2u", t_off="2u", t_low="2u", t_tone="2u", v_start=2.1, code=16),
        "reltol=5e-4",
        "tran 0.1n 1.35u 0 0.5n\nmeas tran ivcc_end avg i(vvcc) from=0.9u to=1.0u",
    ),
    "settled": (
        dict(ramp=0, nologic=0, tone=1, t_on="20n", t_off="160n", t_low="110n", t_tone="60n", v_start=2.1, code=16),
        "",
        "tran 5p 220n 0 50p\nmeas tran ivcc_end avg i(vvcc) from=205n to=220n",
    ),
    "no_logic": (
        dict(ramp=1, nologic=1, tone=0, t_on="1.2u", t_off="2u", t_low="2u", t_tone="2u", v_start=2.1, code=16),
        "",
        "tran 0.1n 1.5u 0 1n\nmeas tran ivcc_end avg i(vvcc) from=1.4u to=1.5u",
    ),
}

# At V_CTRL = 0.3 V the exponential pair's emitters sit lowest, and its reference loop overshoots
# for about 0.2 ns as it closes after en, so that edge runs at 10 ps with the highest code and with
# code 23, which stands in for the code that a 27 C trim leaves in a slow part at 2.375 V.
for code in (31, 23):
    CASES[f"enable_low_gain_{code}"] = (
        dict(ramp=0, nologic=0, tone=0, t_on="2n", t_off="200n", t_low="1u", t_tone="1u", v_start=0.3, code=code),
        "",
        "tran 5p 72n 0 10p\nmeas tran ivcc_end avg i(vvcc) from=62n to=72n",
    )


def case_template(template, parameters, run, options=""):
    """The stress template with one case's parameters, options and transient filled in."""
    for marker in ("* CASE", "* RUN"):
        if marker not in template:
            raise NetlistError(f"the stress template has no '{marker}' line")
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    cards = f".param {values}" + (f"\n.options {options}" if options else "")
    return template.replace("* CASE", cards).replace("* RUN", run)


# DECK

def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def probe_lines(devices):
    lines = []
    for path, collector, base, emitter in devices:
        lines.append(f"let probe = vecmax({voltage(collector)} - {voltage(emitter)})")
        lines.append(f"echo vce {path} $&probe")
        lines.append(f"let probe = vecmax({voltage(emitter)} - {voltage(base)})")
        lines.append(f"echo vbe_reverse {path} $&probe")
    return lines


def worst(output, expected):
    """The largest value of each kind over the probe lines that ngspice printed."""
    values = {"vce": {}, "vbe_reverse": {}}
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] in values:
            try:
                values[words[0]][words[1]] = float(words[2])
            except ValueError:
                raise NetlistError(f"unreadable probe line: {line}") from None
    for kind, seen in values.items():
        if len(seen) != expected:
            raise NetlistError(f"{kind}: {len(seen)} of {expected} devices were probed")
    return {kind: max(seen.items(), key=lambda item: item[1]) for kind, seen in values.items()}


def deck(template, devices):
    """The stress template with the project's includes made absolute and the probes after each run."""
    benches = os.path.join(ROOT, "benches")
    text = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {os.path.normpath(os.path.join(benches, match[1]))}", template)
    if "* HBT PROBES" not in text:
        raise NetlistError("the stress template has no '* HBT PROBES' line")
    return text.replace("* HBT PROBES", "\n".join(probe_lines(devices)))


def main():
    netlist, header, folder = (os.environ.get(name) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    if not (netlist and header and folder):
        print("hbt_stress: SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        with open(netlist) as handle:
            cells = handle.read()
        with open(os.path.join(ROOT, "cells", "semper_drive.sp")) as handle:
            top = handle.read()
        subcircuits = parse_subcircuits(cells + "\n" + top)
        with open(os.path.join(ROOT, "benches", "stress.sp")) as handle:
            template = handle.read()
        ports = subcircuits["semper_drive"][0]
        bench_nodes = [("0" if port == "gnd" else port) for port in ports]
        devices = hbt_pins(subcircuits, "semper_drive", "xdut", bench_nodes)
        if not devices:
            raise NetlistError("the macro holds no HBT")
        runs = []
        for case, (parameters, options, run) in CASES.items():
            text = deck(case_template(template, parameters, run, options), devices)
            text = f"{text.splitlines()[0]}\n.include {header}\n.include {netlist}\n" + "\n".join(text.splitlines()[1:])
            output = rfmeas.run_deck(folder, f"stress_{case}", text, 50)
            runs.append((case, worst(output, len(devices)), output))
    except (OSError, NetlistError, rfmeas.MeasureError, KeyError) as error:
        print(f"hbt_stress: {error}", file=sys.stderr)
        return 1
    for case, found, _ in runs:
        for kind, (device, value) in found.items():
            print(f"* {case}: largest {kind} {value:.4f} V at {device}")
    print(f"vce_max_v = {max(found['vce'][1] for _, found, _ in runs):.4f}")
    print(f"vbe_reverse_max_v = {max(found['vbe_reverse'][1] for _, found, _ in runs):.4f}")
    for case, _, output in runs:
        for name, value in re.findall(r"(?m)^(\w+_ua) = (\S+)", output):
            print(f"{name}_{case} = {float(value):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
