"""Two-port mu factor of the macro and the phase margin of the gain-control reference loop, at both ends of V_CTRL."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENDS = (0.3, 2.1)

# Port 1 is the 50 ohm input. Port 2 is the 100 ohm differential output, driven through 50 ohm a
# side behind blocking capacitors, with the 0.2 pF next-stage load kept as part of the two-port.
PORTS = """
vp1 p1_src 0 dc 0 ac 1
rp1 p1_src rf_in 50
vp2p p2p_src 0 dc 0 ac 0
vp2n p2n_src 0 dc 0 ac 0
rp2p p2p_src p2p_mid 50
rp2n p2n_src p2n_mid 50
cb2p p2p_mid out_p 1
cb2n p2n_mid out_n 1
cload_p out_p 0 0.2p
cload_n out_n 0 0.2p
"""

SURROUNDINGS = """
vvcc vcc 0 dc {vdd}
vvlogic vlogic 0 dc {vlogic}
vctrl ctrl_src 0 dc {vctrl}
rctrl ctrl_src v_ctrl 100
ven en_src 0 dc {vlogic}
ren en_src en 1k
ccmp cmp_out 0 20f
rtrim4 vlogic trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rcal cal 0 1k
rclk cmp_clk 0 1k
xdut rf_in out_p out_n v_ctrl en cal trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out vcc vlogic 0 semper_drive
"""

TWO_PORT = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 0.1e9 20e9
let s11 = 2*v(rf_in) - 1
let s21 = sqrt(2)*(v(out_p) - v(out_n))
let s11r = real(s11)
let s11i = imag(s11)
let s21r = real(s21)
let s21i = imag(s21)
wrdata forward.txt s11r s11i s21r s21i
alter vp1 ac = 0
alter vp2p ac = 0.5
alter vp2n ac = -0.5
ac dec 20 0.1e9 20e9
let s22 = (v(out_p) - v(out_n)) * 2 - 1
let s12 = 2*sqrt(2)*v(rf_in)
let s22r = real(s22)
let s22i = imag(s22)
let s12r = real(s12)
let s12i = imag(s12)
wrdata reverse.txt s12r s12i s22r s22i
.endc
"""

LOOP = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e11
let loop = -v(xdut.xgain.loop_a)/v(xdut.xgain.loop_b)
let loopr = real(loop)
let loopi = imag(loop)
wrdata loop.txt loopr loopi
.endc
"""


class StabError(Exception):
    pass


def break_loop(netlist):
    """The cells with gain_ctrl's loop resistor xrloop replaced by a DC-only closure and an AC injection."""
    block = re.search(r"(?ims)^\.subckt\s+gain_ctrl\b.*?^\.ends", netlist)
    if not block:
        raise StabError("the netlist holds no gain_ctrl")
    lines = block[0].split("\n")
    hits = [index for index, line in enumerate(lines) if re.match(r"(?i)xrloop\s+loop_a\s+loop_b\s", line)]
    if len(hits) != 1:
        raise StabError("gain_ctrl needs exactly one 'xrloop loop_a loop_b ...' card")
    lines[hits[0]] = "lbreak loop_a loop_b 1e9\ncbreak loop_b loop_inject 1e9\nvbreak loop_inject gnd dc 0 ac 1"
    return netlist.replace(block[0], "\n".join(lines))


def complex_column(table, name):
    return table[f"{name}r"] + 1j * table[f"{name}i"]


def mu_from_files(forward, reverse):
    one = rfmeas.read_table(forward, ["frequency", "s11r", "s11i", "s21r", "s21i"])
    two = rfmeas.read_table(reverse, ["frequency", "s12r", "s12i", "s22r", "s22i"])
    if len(one["frequency"]) != len(two["frequency"]) or np.any(one["frequency"] != two["frequency"]):
        raise StabError("the two sweeps have different frequencies")
    mu = rfmeas.mu_factor(*(complex_column(table, name) for table, name in ((one, "s11"), (two, "s12"), (one, "s21"), (two, "s22"))))
    return float(np.min(mu)), float(one["frequency"][np.argmin(mu)])


def main():
    netlist, header, folder = (os.environ.get(name) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    if not (netlist and header and folder):
        print("stab: SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    top = os.path.join(ROOT, "cells", "semper_drive.sp")
    try:
        with open(netlist) as handle:
            broken = os.path.join(folder, "cells_loop_open.spice")
            with open(broken, "w") as out:
                out.write(break_loop(handle.read()))
        mus, margins = [], []
        for end in ENDS:
            tag = f"{end:g}".replace(".", "p")
            common = f".include {header}\n.param vctrl={end}\n.include {top}\n{SURROUNDINGS}"
            sub = os.path.join(folder, f"vctrl_{tag}")
            os.makedirs(sub, exist_ok=True)
            rfmeas.run_deck(sub, "two_port", f"SEMPER-DRIVE two-port at V_CTRL = {end} V\n.include {netlist}\n{common}\n"
                f"{PORTS}{TWO_PORT}.end\n", 30)
            mu, where = mu_from_files(os.path.join(sub, "forward.txt"), os.path.join(sub, "reverse.txt"))
            print(f"mu_min_{tag} = {mu:.4f}")
            print(f"* least mu at {where / 1e9:.2f} GHz for V_CTRL = {end} V")
            rfmeas.run_deck(sub, "loop", f"SEMPER-DRIVE reference loop at V_CTRL = {end} V\n.include {broken}\n{common}\n"
                f"rs src_none rf_in 50\nvs src_none 0 dc 0\nrload out_p out_n 100\ncload_p out_p 0 0.2p\ncload_n out_n 0 0.2p\n{LOOP}.end\n", 30)
            table = rfmeas.read_table(os.path.join(sub, "loop.txt"), ["frequency", "loopr", "loopi"])
            margin = rfmeas.phase_margin(table["frequency"], complex_column(table, "loop"))
            print(f"loop_pm_{tag}_deg = {margin:.2f}")
            mus.append(mu)
            margins.append(margin)
    except (OSError, StabError, rfmeas.MeasureError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1
    print(f"mu_min = {min(mus):.4f}")
    print(f"loop_pm_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
