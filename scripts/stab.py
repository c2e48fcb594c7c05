"""Two-port mu factor of the macro and the phase margin of every feedback loop, by double injection."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nodeset  # noqa: E402
import rfmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LOOP BREAKS
# Each loop is cut at one net of its cell. The named instance is moved onto a new node cut_LOOP, so
# the probe source sits between the rest of the net (the side that drives) and that instance (the
# loop input). A gate is the best place: the loop is nearly unilateral there. The node must not be
# called probe_LOOP, because ngspice reads ".probe" inside a hierarchical name on a .nodeset line
# as the .probe command and drops that nodeset.
LOOPS = (
    # loop, cell, net, instance moved onto cut_LOOP
    ("reference", "gain_ctrl", "loop_b", "xmf"),
    ("cascode", "bias", "cas_feedback", "xm_cas_sense"),
    ("ce", "bias", "v_ce", "xm_ce_sense"),
    ("balun", "bias", "bal_feedback", "xm_bal_sense"),
)

# The clamp is where the exponential pair's bases meet (e = 1), found by a short DC sweep. The
# loops are taken 10 mV below it: at the knee itself xqb enters saturation and the operating point
# did not converge at the fast corner, -40 C, code 0.
KNEE = ("gain_ctrl", "base_a", "base_b")
KNEE_SEARCH = (0.74, 0.82, 0.005)  # fractions of vdd
KNEE_STEP = -0.01

ENDS = (0.3, 2.1)
CODES = (0, 16, 31)
MU_CODE = 16
LOOP_SWEEP = "dec 20 1e4 1e11"
MU_SWEEP = "dec 20 0.1e9 20e9"
WORKERS = 3  # loop decks run side by side, each in its own folder

# LOGS
# ngspice goes on with a note or a warning after each of these.
ITERATIONS = re.compile(r"(?m)^Total iterations\s*=\s*(\d+)\s*$")
UNCONVERGED = re.compile(r"Transient op started|Nodeset on non-existent node|KLU mode cannot create|simulation\(s\) aborted")


class StabError(Exception):
    pass


# NETLIST EDITS

def subckt_block(netlist, cell):
    found = re.findall(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", netlist)
    if len(found) != 1:
        raise StabError(f"the netlist needs exactly one subcircuit {cell}")
    return found[0]


def insert_probe(netlist, loop, cell, net, instance):
    """The netlist with a 0 V source and a current source at net in cell, the instance moved onto cut_LOOP."""
    block = subckt_block(netlist, cell)
    lines = block.split("\n")
    hits = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise StabError(f"{cell} needs exactly one card {instance}")
    index = hits[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise StabError(f"{instance} in {cell} goes on over more than one line")
    words = lines[index].split(";")[0].split()
    places = [place for place, word in enumerate(words[1:], 1) if word.lower() == net.lower()]
    if len(places) != 1:
        raise StabError(f"{instance} in {cell} must touch {net} with exactly one terminal")
    probe = f"cut_{loop}"
    if re.search(rf"(?i)(?<![\w.]){probe}(?![\w.])", block):
        raise StabError(f"{cell} already holds a net {probe}")
    words[places[0]] = probe
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"vprobe_{loop} {probe} {net} dc 0 ac 0\niprobe_{loop} 0 {net} dc 0 ac 0")
    return netlist.replace(block, "\n".join(lines))


def instance_path(top, cell):
    """The hierarchical name of the one instance of cell in the top level, as xdut.NAME."""
    block = subckt_block(top, "semper_drive")
    names = []
    for line in block.split("\n")[1:]:
        words = line.split(";")[0].split()
        cards = [word for word in words if "=" not in word]
        if cards and cards[0].lower().startswith("x") and cards[-1].lower() == cell.lower():
            names.append(cards[0].lower())
    if len(names) != 1:
        raise StabError(f"the top level needs exactly one instance of {cell}")
    return f"xdut.{names[0]}"


# DOUBLE INJECTION

def loop_gain(probe_voltage, probe_current):
    """Loop gain T by Middlebrook's double injection. probe_voltage is v(cut) with 1 V in the probe's
    voltage source (cut = net + 1 V); probe_current is the current into the source's probe terminal
    with 1 A injected into net. T = (Tv*Ti - 1)/(Tv + Ti + 2), positive at DC for negative feedback."""
    voltage, current = np.asarray(probe_voltage, complex), np.asarray(probe_current, complex)
    if voltage.shape != current.shape:
        raise StabError("the two injections have different lengths")
    if np.any(voltage == 0) or np.any(current == 0):
        raise StabError("a probe reads exactly zero, so the loop does not pass the probe")
    by_voltage = (1 - voltage) / voltage
    by_current = -(1 + current) / current
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def complex_column(table, name):
    return table[f"{name}r"] + 1j * table[f"{name}i"]


def margin_from_files(voltage_file, current_file):
    one = rfmeas.read_table(voltage_file, ["frequency", "vr", "vi"])
    two = rfmeas.read_table(current_file, ["frequency", "ir", "ii"])
    if len(one["frequency"]) != len(two["frequency"]) or np.any(one["frequency"] != two["frequency"]):
        raise StabError("the two injections have different frequencies")
    gain = loop_gain(complex_column(one, "v"), complex_column(two, "i"))
    return rfmeas.phase_margin(one["frequency"], gain)


def mu_from_files(forward, reverse):
    one = rfmeas.read_table(forward, ["frequency", "s11r", "s11i", "s21r", "s21i"])
    two = rfmeas.read_table(reverse, ["frequency", "s12r", "s12i", "s22r", "s22i"])
    if len(one["frequency"]) != len(two["frequency"]) or np.any(one["frequency"] != two["frequency"]):
        raise StabError("the two sweeps have different frequencies")
    mu = rfmeas.mu_factor(*(complex_column(table, name) for table, name in ((one, "s11"), (two, "s12"), (one, "s21"), (two, "s22"))))
    return float(np.min(mu)), float(one["frequency"][np.argmin(mu)])


def knee_from_file(path):
    """V_CTRL where the second knee column (base_b - base_a) first crosses zero upwards."""
    table = rfmeas.read_table(path, ["vctrl", "knee"])
    control, difference = table["vctrl"], table["knee"]
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    if len(rising) == 0:
        raise StabError("the pair bases never meet in the knee search")
    index = rising[0]
    share = -difference[index] / (difference[index + 1] - difference[index])
    return float(control[index] + share * (control[index + 1] - control[index]))


# DECKS
# Port 1 is the 50 ohm input. Port 2 is the 100 ohm differential output, driven through 50 ohm a
# side behind blocking capacitors, with the 0.2 pF next-stage load kept as part of the two-port.
# rtap ends the output common mode in 25 ohm; raised to 1 Gohm it leaves it on the loads alone.

PORTS = """
vp1 p1_src 0 dc 0 ac 0
rp1 p1_src rf_in 50
vp2p p2p_src port_tap dc 0 ac 0
vp2n port_tap p2n_src dc 0 ac 0
rtap port_tap 0 1m
rp2p p2p_src p2p_mid 50
rp2n p2n_src p2n_mid 50
cb2p p2p_mid out_p 1
cb2n p2n_mid out_n 1
cload_p out_p 0 0.2p
cload_n out_n 0 0.2p
"""


def surroundings(code):
    trims = "\n".join(f"rtrim{bit} {'vlogic' if code >> bit & 1 else '0'} trim{bit} 1k" for bit in range(4, -1, -1))
    return f"""
vvcc vcc 0 dc {{vdd}}
vvlogic vlogic 0 dc {{vlogic}}
vctrl ctrl_src 0 dc {{vctrl}}
rctrl ctrl_src v_ctrl 100
ven en_src 0 dc {{vlogic}}
ren en_src en 1k
ccmp cmp_out 0 20f
{trims}
rcal cal 0 1k
rclk cmp_clk 0 1k
xdut rf_in out_p out_n v_ctrl en cal trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out vcc vlogic 0 semper_drive
"""


def loop_control(loops):
    saves = " ".join(f"v({path}.cut_{loop}) i(v.{path}.vprobe_{loop})" for loop, path in loops)
    steps = [f"save {saves}"]
    for loop, path in loops:
        source, inject = f"@v.{path}.vprobe_{loop}[acmag]", f"@i.{path}.iprobe_{loop}[acmag]"
        steps += [
            f"alter {source} = 1", f"ac {LOOP_SWEEP}",
            f"let vr = real(v({path}.cut_{loop}))", f"let vi = imag(v({path}.cut_{loop}))",
            f"wrdata {loop}_voltage.txt vr vi", f"alter {source} = 0",
            f"alter {inject} = 1", f"ac {LOOP_SWEEP}",
            f"let ir = real(i(v.{path}.vprobe_{loop}))", f"let ii = imag(i(v.{path}.vprobe_{loop}))",
            f"wrdata {loop}_current.txt ir ii", f"alter {inject} = 0",
        ]
    return steps


def mu_control():
    steps = ["save v(rf_in) v(out_p) v(out_n)"]
    for case, tap in (("cm25", "1m"), ("cmopen", "1e9")):
        steps += [
            f"alter rtap = {tap}",
            "alter vp1 ac = 1", f"ac {MU_SWEEP}",
            "let s11 = 2*v(rf_in) - 1", "let s21 = sqrt(2)*(v(out_p) - v(out_n))",
            "let s11r = real(s11)", "let s11i = imag(s11)", "let s21r = real(s21)", "let s21i = imag(s21)",
            f"wrdata forward_{case}.txt s11r s11i s21r s21i",
            "alter vp1 ac = 0", "alter vp2p ac = 0.5", "alter vp2n ac = 0.5", f"ac {MU_SWEEP}",
            "let s22 = (v(out_p) - v(out_n))*2 - 1", "let s12 = 2*sqrt(2)*v(rf_in)",
            "let s22r = real(s22)", "let s22i = imag(s22)", "let s12r = real(s12)", "let s12i = imag(s12)",
            f"wrdata reverse_{case}.txt s12r s12i s22r s22i",
            "alter vp2p ac = 0", "alter vp2n ac = 0",
        ]
    return steps


def circuit(title, netlist, header, top, control, code):
    return (f"{title}\n.include {netlist}\n.include {header}\n.param vctrl={control}\n.include {top}\n"
            f"{surroundings(code)}{PORTS}")


def control_block(steps):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps, ".endc", ".end", ""])


def deck(title, netlist, header, top, control, code, steps):
    return circuit(title, netlist, header, top, control, code) + control_block(steps)


def tag(control):
    return f"{control:.4g}".replace(".", "p")


def off_steps(parked):
    return [f"alter @{device}[off] = 1" for device in parked]


def newton_iterations(name, output):
    """The one rusage totiter count in a deck's output, after checking that every solve converged."""
    trouble = UNCONVERGED.search(output)
    if trouble:
        raise StabError(f"{name}: {trouble.group(0)}; see {name}.log")
    counts = ITERATIONS.findall(output)
    if len(counts) != 1:
        raise StabError(f"{name}: {len(counts)} counts of Newton iterations in its log, not one")
    return int(counts[0])


def seeded_run(folder, text, steps, parked):
    """The condition of text solved cold and written by wrnodev, then steps in a second deck with every
    circuit node of that solution as a nodeset. Returns the iterations of the two decks."""
    cold = newton_iterations("op", rfmeas.run_deck(folder, "op", text + control_block(
        [*off_steps(parked), "op", "rusage totiter", "wrnodev nodes.ic"])))
    values = nodeset.read_ic(os.path.join(folder, "nodes.ic"))
    seeded_text, _ = nodeset.stage_text(text.splitlines(), values, parked,
                                        ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps, "rusage totiter"])
    seeded = newton_iterations("loops", rfmeas.run_deck(folder, "loops", seeded_text))
    return cold, seeded


# BENCH

def main():
    netlist, header, folder, supply = (os.environ.get(name) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    if not (netlist and header and folder and supply):
        print("stab: SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    top_path = os.path.join(ROOT, "cells", "semper_drive.sp")
    try:
        with open(netlist) as handle:
            cells = handle.read()
        with open(top_path) as handle:
            top = handle.read()
        for loop, cell, net, instance in LOOPS:
            cells = insert_probe(cells, loop, cell, net, instance)
        probed = os.path.join(folder, "cells_probed.spice")
        with open(probed, "w") as out:
            out.write(cells)
        loops = [(loop, instance_path(top, cell)) for loop, cell, _, _ in LOOPS]

        # parked sensor devices
        vdd = float(supply)
        low, high, step = (fraction * vdd for fraction in KNEE_SEARCH)
        whole = os.path.join(folder, "circuit.sp")
        with open(whole, "w") as out:
            out.write(circuit("SEMPER-DRIVE circuit", probed, header, top_path, low, MU_CODE))
        instances, top_instances = nodeset.hierarchy(nodeset.logical_lines(whole))
        paths = nodeset.own_paths(instances, top_instances)
        parked = nodeset.parked_hbts(instances, paths)
        if not parked:
            raise StabError("no parked sensor HBT found in the netlist")

        # clamp search
        knee_path = instance_path(top, KNEE[0])
        output = rfmeas.run_deck(folder, "knee", deck("SEMPER-DRIVE clamp search", probed, header, top_path, low, MU_CODE, [
            *off_steps(parked),
            f"save v(ctrl_src) v({knee_path}.{KNEE[1]}) v({knee_path}.{KNEE[2]})",
            f"dc vctrl {low:.6g} {high:.6g} {step:.6g}",
            "rusage totiter",
            f"let vctrl = v(ctrl_src)", f"let knee = v({knee_path}.{KNEE[2]}) - v({knee_path}.{KNEE[1]})",
            "wrdata knee.txt vctrl knee"]))
        iterations = {"clamp_search": newton_iterations("knee", output)}
        knee = knee_from_file(os.path.join(folder, "knee.txt"))
        print(f"knee_v = {knee:.4f}")
        knee += KNEE_STEP

        # loop decks
        runs = []
        for control in (ENDS[0], knee, ENDS[1]):
            name = "knee" if control == knee else tag(control)
            for code in CODES:
                sub = os.path.join(folder, f"vctrl_{name}_code{code}")
                os.makedirs(sub, exist_ok=True)
                steps = loop_control(loops)
                with_mu = code == MU_CODE and control in ENDS
                if with_mu:
                    steps += mu_control()
                text = circuit(f"SEMPER-DRIVE loops at V_CTRL = {control:.4f} V, code {code}", probed, header, top_path, control, code)
                runs.append((control, name, code, sub, with_mu, text, steps))
        with ThreadPoolExecutor(WORKERS) as pool:
            done = [pool.submit(seeded_run, sub, text, steps, parked) for _, _, _, sub, _, text, steps in runs]
            for (_, name, code, _, _, _, steps), future in zip(runs, done):
                cold, seeded = future.result()
                deck_name = f"vctrl_{name}_code{code}"
                analyses = sum(step.startswith("ac ") for step in steps)
                iterations[deck_name] = cold + seeded
                print(f"* {deck_name}: {cold} Newton iterations in the cold op, {seeded} in {analyses} seeded analyses")

        margins, mus = {}, {}
        for control, name, code, sub, with_mu, _, _ in runs:
            for loop, _ in loops:
                margin = margin_from_files(os.path.join(sub, f"{loop}_voltage.txt"), os.path.join(sub, f"{loop}_current.txt"))
                margins[(loop, name, code)] = margin
                print(f"pm_{loop}_{name}_code{code}_deg = {margin:.2f}")
            if with_mu:
                for case in ("cm25", "cmopen"):
                    mu, where = mu_from_files(os.path.join(sub, f"forward_{case}.txt"), os.path.join(sub, f"reverse_{case}.txt"))
                    mus[(name, case)] = mu
                    print(f"mu_min_{name}_{case} = {mu:.4f}")
                    print(f"* least mu at {where / 1e9:.2f} GHz for V_CTRL = {control} V, common mode {case}")
    except (OSError, StabError, rfmeas.MeasureError, nodeset.NodesetError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1
    worst = min(margins, key=margins.get)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* least margin: {worst[0]} loop at V_CTRL {worst[1]}, code {worst[2]}")
    for deck_name, count in iterations.items():
        print(f"newton_iterations_{deck_name} = {count}")
    print(f"mu_min = {min(mus.values()):.4f}")
    print(f"loop_pm_deg = {margins[worst]:.2f}")
    print(f"newton_iterations = {sum(iterations.values())}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
