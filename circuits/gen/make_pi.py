"""Phase interpolator netlist generator"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLOCK = "slvt"
LOGIC = "lvt"
EDGE_LEGS = (0, 1, 14, 15)

# Sizes, with the table figures behind them
SIZES = {"shape": 1, "shape_c": "2f", "mix_c": "24f", "tail": 8, "rest1": 2, "rest2": 3, "fclk": 2}
NOTES = {
    "flop": "one fin, lvt FO1 5.5 ps tt and 8.3 ps ss, the code has half a period to settle",
    "logic": "one fin, lvt FO4 10.3 ps tt and 14.4 ps ss, decode settles inside half a period",
    "drive": "lvt 2 fins, FO4 9.3 ps tt, drives the eight leg tails",
    "tg": "one fin pass gate, slvt, adds about an FO1 delay (4.6 ps tt) to the port edge",
    "shape": "slvt one fin into 16 leg gates and the shaping cap, edge near the 62.5 ps phase spacing",
    "leg": "one fin, 16 legs drive like slvt nfin 8 (FO1 3.0 ps tt)",
    "tail": "slvt 8 fins shared by four edge legs, an eighth of their stack resistance",
    "rest1": "slvt 2 fins at fan-out 3.5, FO4 8.1 ps tt, light load on the mixer",
    "rest2": "slvt 3 fins into the clock buffer, FO1 3.7 ps at 2 fins and 3.2 ps at 4 fins tt",
    "fclk": "slvt 2 fins for 16 flop and latch clock gates, FO4 8.1 ps tt",
}


class Netlist:
    def __init__(self):
        self.lines = []
        self.nets = []
        self.names = set()

    def section(self, title, *notes):
        self.lines += ["", f"* {title}"] + [f"* {note}" for note in notes]

    def net(self, name):
        if name not in self.nets and name not in ("vdd", "vss"):
            self.nets.append(name)
        return name

    def device(self, name, drain, gate, source, kind, nfin, flavor, note, bulk=None):
        if name in self.names:
            raise ValueError(f"device {name} twice")
        self.names.add(name)
        self.net(drain)
        self.net(source)
        bulk = bulk or ("vdd" if kind == "p" else "vss")
        model = f"{'pmos' if kind == 'p' else 'nmos'}_{flavor}"
        self.lines.append(
            f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={nfin} "
            f"delvtrand={{agauss(0,8m,1)*mismatch}} asej={{{nfin}*ajf}} adej={{{nfin}*ajf}} "
            f"psej={{{nfin}*pjf}} pdej={{{nfin}*pjf}} $ {note}")

    def inverter(self, name, a, y, note, nfin=1, flavor=LOGIC):
        self.device(name + "p", y, a, "vdd", "p", nfin, flavor, note)
        self.device(name + "n", y, a, "vss", "n", nfin, flavor, note)

    def nor2(self, name, a, b, y, note):
        self.device(name + "pa", name + "_x", a, "vdd", "p", 1, LOGIC, note)
        self.device(name + "pb", y, b, name + "_x", "p", 1, LOGIC, note)
        self.device(name + "na", y, a, "vss", "n", 1, LOGIC, note)
        self.device(name + "nb", y, b, "vss", "n", 1, LOGIC, note)

    def nand2(self, name, a, b, y, note):
        self.device(name + "pa", y, a, "vdd", "p", 1, LOGIC, note)
        self.device(name + "pb", y, b, "vdd", "p", 1, LOGIC, note)
        self.device(name + "na", y, a, name + "_x", "n", 1, LOGIC, note)
        self.device(name + "nb", name + "_x", b, "vss", "n", 1, LOGIC, note)

    def clocked(self, name, a, y, on, onb, note, nfin=1, flavor=LOGIC, top="vdd", bottom="vss"):
        """Tristate inverter, driving while on is high"""
        self.device(name + "pa", name + "_p", a, top, "p", nfin, flavor, note)
        self.device(name + "pe", y, onb, name + "_p", "p", nfin, flavor, note)
        self.device(name + "ne", y, on, name + "_n", "n", nfin, flavor, note)
        self.device(name + "na", name + "_n", a, bottom, "n", nfin, flavor, note)

    def mux(self, name, a0, a1, sel, selb, y, note, flavor=LOGIC):
        """Pass-gate mux, y = a1 while sel is high"""
        self.device(name + "an", y, selb, a0, "n", 1, flavor, note)
        self.device(name + "ap", y, sel, a0, "p", 1, flavor, note)
        self.device(name + "bn", y, sel, a1, "n", 1, flavor, note)
        self.device(name + "bp", y, selb, a1, "p", 1, flavor, note)

    def flop(self, name, d, q, qb, note):
        """C2MOS flop on the rising fclk edge"""
        self.clocked(name + "m", d, name + "_m", "fclkb", "fclk", note)
        self.clocked(name + "s", name + "_m", q, "fclk", "fclkb", note)
        self.inverter(name + "i", q, qb, note)

    def count(self):
        return sum(1 for line in self.lines if line.startswith("N"))


def enables(j):
    """Nets that put leg j on the Q port when high and low"""
    row, column = divmod(j + 1, 4)
    if j == 15:
        return "c4s", "c4_b"
    if column == 0:
        return f"x{j}", f"s{row}_b"
    return f"x{j}", f"x{j}_b"


def row_net(row):
    return "c4_b" if row == 4 else f"s{row}_b"


def build():
    net = Netlist()
    flop, logic = NOTES["flop"], NOTES["logic"]

    net.section("Sample the code on the rising edge")
    for bit in range(6):
        net.flop(f"code{bit}", f"code{bit}", f"c{bit}", f"c{bit}_b", flop)
    net.inverter("c4buf", "c4_b", "c4s", NOTES["drive"], nfin=2)

    net.section("Form the port selects")
    net.mux("reqi", "c5", "c5_b", "c4s", "c4_b", "reqi", logic)
    net.mux("reqib", "c5_b", "c5", "c4s", "c4_b", "reqi_b", logic)

    net.section("Switch the ports on the falling edge",
                "The port selects change half a period after the code, so a leg that leaves a port",
                "is gone before the port input moves.")
    net.clocked("porti", "reqi", "porti_b", "fclkb", "fclk", flop)
    net.inverter("portii", "porti_b", "porti", flop)
    net.clocked("portq", "c5", "portq_b", "fclkb", "fclk", flop)
    net.inverter("portqi", "portq_b", "portq", flop)

    net.section("Hold the port selects to the next rising edge")
    net.clocked("heldi", "porti", "heldi_b", "fclk", "fclkb", flop)
    net.inverter("heldii", "heldi_b", "heldi", flop)
    net.clocked("heldq", "portq", "heldq_b", "fclk", "fclkb", flop)
    net.inverter("heldqi", "heldq_b", "heldq", flop)

    net.section("Release edge legs once the port has settled",
                "Only legs 0, 1, 14 and 15 can join a port whose input moves on a one- or two-code",
                "step. They wait for the rising edge after the port switched, through shared tails.")
    net.mux("agreei", "reqi_b", "reqi", "heldi", "heldi_b", "agreei_t", logic)
    net.inverter("agreeiinv", "agreei_t", "agreei_b", NOTES["drive"], nfin=2)
    net.inverter("agreeibuf", "agreei_b", "agreei", NOTES["drive"], nfin=2)
    net.mux("agreeq", "c5_b", "c5", "heldq", "heldq_b", "agreeq_t", logic)
    net.inverter("agreeqinv", "agreeq_t", "agreeq_b", NOTES["drive"], nfin=2)
    net.inverter("agreeqbuf", "agreeq_b", "agreeq", NOTES["drive"], nfin=2)

    net.section("Decode the row of the leg count")
    net.nor2("row0", "c3", "c2", "e0", logic)
    net.nor2("row1", "c3", "c2_b", "e1", logic)
    net.nor2("row2", "c3_b", "c2", "e2", logic)
    net.nor2("row3", "c3_b", "c2_b", "e3", logic)
    for row in range(4):
        net.inverter(f"row{row}i", f"e{row}", f"e{row}_b", logic)

    net.section("Fold the odd quadrants into the row and column")
    net.mux("s1", "e0_b", "e0", "c4s", "c4_b", "s1_t", logic)
    net.mux("s2", "c3", "c3_b", "c4s", "c4_b", "s2_t", logic)
    net.mux("s3", "e3", "e3_b", "c4s", "c4_b", "s3_t", logic)
    for index in (1, 2, 3):
        net.inverter(f"s{index}i", f"s{index}_t", f"s{index}_b", logic)
    net.nor2("col1", "c1", "c0", "b0", logic)
    net.inverter("col1i", "b0", "b0_b", logic)
    net.nand2("col3", "c1", "c0", "b3_b", logic)
    net.inverter("col3i", "b3_b", "b3", logic)
    net.mux("t1", "b0_b", "b0", "c4s", "c4_b", "t1_t", logic)
    net.mux("t2", "c1", "c1_b", "c4s", "c4_b", "t2_t", logic)
    net.mux("t3", "b3", "b3_b", "c4s", "c4_b", "t3_t", logic)
    for index in (1, 2, 3):
        net.inverter(f"t{index}i", f"t{index}_t", f"t{index}_b", logic)

    net.section("Enable the legs",
                "Leg j sits on the Q port when (k > j) xor c4, so every one-code step moves one leg.")
    for j in range(16):
        row, column = divmod(j + 1, 4)
        if j == 15:
            continue
        if column == 0:
            net.inverter(f"leg{j}i", f"s{row}_b", f"x{j}", logic)
            continue
        net.mux(f"leg{j}m", row_net(row + 1), f"t{column}_b", f"e{row}", f"e{row}_b", f"x{j}_b", logic)
        net.inverter(f"leg{j}i", f"x{j}_b", f"x{j}", logic)

    net.section("Select the quadrant inputs")
    tg = NOTES["tg"]
    net.mux("mui", "ck0", "ck180", "porti", "porti_b", "ini", tg, CLOCK)
    net.mux("muq", "ck90", "ck270", "portq", "portq_b", "inq", tg, CLOCK)
    net.mux("muib", "ck180", "ck0", "porti", "porti_b", "inib", tg, CLOCK)
    net.mux("muqb", "ck270", "ck90", "portq", "portq_b", "inqb", tg, CLOCK)

    net.section("Shape the port edges")
    for port in ("i", "q", "ib", "qb"):
        net.inverter(f"shape{port}", f"in{port}", f"slow{port}", NOTES["shape"], SIZES["shape"], CLOCK)
        net.lines.append(f"Cs_slow{port} slow{port} vss {{{SIZES['shape_c']}*cscale}} $ sets the port edge "
                         "with the 16 leg gates (about 1.6 fF)")

    for suffix, title in (("", "Mix the true polarity"), ("b", "Mix the complement polarity")):
        net.section(title)
        mix = f"mix{suffix}"
        for port, top in (("i", "agreei"), ("q", "agreeq")):
            tail_p, tail_n = f"tp{port}{suffix}", f"tn{port}{suffix}"
            net.device(f"tail{port}{suffix}p", tail_p, f"{top}_b", "vdd", "p", SIZES["tail"], CLOCK, NOTES["tail"])
            net.device(f"tail{port}{suffix}n", tail_n, top, "vss", "n", SIZES["tail"], CLOCK, NOTES["tail"])
        for j in range(16):
            on_q, on_i = enables(j)
            edge = j in EDGE_LEGS
            for port, on, off in (("q", on_q, on_i), ("i", on_i, on_q)):
                top = f"tp{port}{suffix}" if edge else "vdd"
                bottom = f"tn{port}{suffix}" if edge else "vss"
                net.clocked(f"mix{suffix}{j}{port}", f"slow{port}{suffix}", mix, on, off, NOTES["leg"], 1, CLOCK,
                            top, bottom)

    net.section("Slow the mixer outputs",
                "The mixer nodes integrate the leg currents across the 62.5 ps gap between the ports.",
                "Without the cap they settle between the port edges and the code table jumps at ff.")
    for mix in ("mix", "mixb"):
        net.lines.append(f"Cm_{mix} {mix} vss {{{SIZES['mix_c']}*cscale}} $ 12 fF still left an 11 ps step at ff, 24 fF about 9 ps")

    net.section("Restore the edges")
    net.inverter("rest1", "mix", "rest", NOTES["rest1"], SIZES["rest1"], CLOCK)
    net.inverter("rest2", "rest", "out", NOTES["rest2"], SIZES["rest2"], CLOCK)
    net.inverter("restb1", "mixb", "restb", NOTES["rest1"], SIZES["rest1"], CLOCK)
    net.inverter("restb2", "restb", "outb", NOTES["rest2"], SIZES["rest2"], CLOCK)
    net.inverter("fclk", "rest", "fclk", NOTES["fclk"], SIZES["fclk"], CLOCK)
    net.inverter("fclkb", "restb", "fclkb", NOTES["fclk"], SIZES["fclk"], CLOCK)
    return net


def write(path):
    net = build()
    ports = "ck0 ck90 ck180 ck270 code5 code4 code3 code2 code1 code0 out outb vdd vss"
    inputs = set(ports.split()) - {"out", "outb"}
    wires = [f"Cw_{name} {name} vss {{0.15f*cscale*wscale}}" for name in net.nets if name not in inputs]
    text = ["* Phase interpolator",
            "* Generated by circuits/gen/make_pi.py, edit the generator and rerun it",
            f".subckt pi {ports}",
            ".param ajf=7.29e-16 pjf=54n"]
    text += net.lines + ["", "* Wire loads"] + wires + [".ends pi", ""]
    Path(path).write_text("\n".join(text))
    return net.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the phase interpolator netlist")
    parser.add_argument("--out", default=str(ROOT / "pi.spice"))
    parser.add_argument("--set", action="append", default=[], help="size override, name=value")
    args = parser.parse_args(argv)
    for item in args.set:
        key, value = item.split("=")
        SIZES[key] = value if key.endswith("_c") else int(value)
    print(f"writing {args.out}")
    print(f"{write(args.out)} devices")


if __name__ == "__main__":
    main()
