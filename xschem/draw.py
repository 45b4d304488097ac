"""Placement of the devices and wires of fbdac_ref.sch and fbdac_dist.sch.

The devices are drawn with placeholder sizes. Run python -m gotbias.schematic annotate afterwards to write
the sizes of design/fbdac.sizes.toml into them.
"""
import argparse
from pathlib import Path

PINS = {  # top, bottom pin of each kind
    "nmos": ("D", "S"), "pmos": ("S", "D"), "rppd": ("P", "M"),
}
SYMBOL = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym", "rppd": "sg13g2_pr/rppd.sym"}
TWO_PINS = ("rppd",)
PITCH = 100
GENERATED = ("The placement is written by xschem/draw.py and the sizes by "
             "python -m gotbias.schematic annotate.")


class Sheet:
    def __init__(self):
        self.notes, self.wires, self.devices, self.labels, self.pins = [], [], [], [], []
        self.label_count = 0

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{\nlab={net}}}")

    def label(self, x, y, net, left=False):
        self.label_count += 1
        flip = 0 if left else 1
        self.labels.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                           f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def device(self, kind, name, px, y, nets, flip=False):
        if kind == "rppd":
            x = px
            attrs = f"name={name}\nw=0.5e-6\nl=0.5e-6\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n"
        else:
            x = px + 20 if flip else px - 20
            model = "sg13_lv_" + kind
            attrs = f"name={name}\nl=1u\nw=5u\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n"
        self.devices.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 {1 if flip else 0} {{{attrs}}}")
        if kind not in TWO_PINS:
            gate = (x + 20, y) if flip else (x - 20, y)
            end = gate[0] + 20 if flip else gate[0] - 20
            self.wire(gate[0], y, end, y, nets["G"])
            self.label(end, y, nets["G"], left=not flip)
            self.label(px, y, nets["B"], left=flip)

    def column(self, px, y0, items, top_stub=True, bottom_stub=True, join_labels=True):
        """Stacks the devices top to bottom and returns the y and net of every join between neighbours."""
        joins = []
        for index, (kind, name, nets, *rest) in enumerate(items):
            y = y0 + PITCH * index
            self.device(kind, name, px, y, nets, flip=bool(rest and rest[0]))
        for index in range(len(items) - 1):
            upper, lower = items[index], items[index + 1]
            net = upper[2][PINS[upper[0]][1]]
            assert net == lower[2][PINS[lower[0]][0]], (upper[1], lower[1])
            y = y0 + PITCH * index
            middle = y + PITCH // 2
            self.wire(px, y + 30, px, middle, net)
            self.wire(px, middle, px, y + PITCH - 30, net)
            if join_labels:
                self.label(px, middle, net)
            joins.append((middle, net))
        first, last = items[0], items[-1]
        if top_stub:
            net = first[2][PINS[first[0]][0]]
            self.wire(px, y0 - 30, px, y0 - 50, net)
            self.label(px, y0 - 50, net)
        if bottom_stub:
            net = last[2][PINS[last[0]][1]]
            y = y0 + PITCH * (len(items) - 1)
            self.wire(px, y + 30, px, y + 50, net)
            self.label(px, y + 50, net)
        return joins

    def pin(self, symbol, x, y, net):
        self.pins.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=p{len(self.pins) + 1} lab={net}}}")

    def note(self, x, y, words):
        self.notes.append(f"T {{{words}}} {x} {y} 0 0 0.4 0.4 {{}}")

    def text(self):
        head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        return "\n".join(head + self.notes + self.wires + self.pins + self.devices + self.labels) + "\n"


def mos(kind, name, d, g, s, b):
    return (kind, name, {"D": d, "G": g, "S": s, "B": b})


def res(name, p, m):
    return ("rppd", name, {"P": p, "M": m})


def startup(sheet, x, y, index, sensed, pulled, source):
    """Pull-up and sense device of a start-up node w<index>, and the device it turns on, in two columns."""
    node = f"w{index}"
    sheet.column(x, y, [mos("pmos", f"PW{index}", node, "VSS", "VDD", "VDD"),
                        mos("nmos", f"NS{index}", node, sensed, "VSS", "VSS")])
    sheet.column(x + 240, y, [mos("nmos", f"NST{index}", pulled, node, source, "VSS")])


def reference():
    sheet = Sheet()
    sheet.note(-480, -1400, GENERATED)
    for index, net in enumerate(["VDD", "VSS", "IREF"]):
        sheet.pin("iopin.sym", -400, -1300 + 20 * index, net)
    for bit in range(7):
        sheet.pin("ipin.sym", -480, -1240 + 20 * bit, f"T{bit}")

    # beta multiplier, left branch
    top = -1000
    sheet.column(0, top, [mos("pmos", "P1", "p1d", "b", "VDD", "VDD"), mos("pmos", "P1C", "a", "vcp", "p1d", "VDD"),
                          mos("nmos", "N1C", "a", "vcn", "a1", "VSS"), mos("nmos", "N1", "a1", "a", "VSS", "VSS")])
    # right branch with R1 and its trim switches
    chain = [mos("pmos", "P2", "p2d", "b", "VDD", "VDD"), mos("pmos", "P2C", "b", "vcp", "p2d", "VDD"),
             mos("nmos", "N2C", "b", "vcn", "a2", "VSS"), mos("nmos", "N2", "a2", "a", "r1t", "VSS"),
             res("R1F", "r1t", "r1c0")]
    switches = []
    for k in range(6, -1, -1):
        j = 6 - k
        low = f"r1c{j + 1}" if k else "VSS"
        chain.append(res(f"R1S{k}", f"r1c{j}", low))
        switches.append(("nmos", f"SW1_{k}", {"D": f"r1c{j}", "G": f"T{k}", "S": low, "B": "VSS"}, True))
    x_chain, x_switch = 240, 440
    joins = sheet.column(x_chain, top, chain)
    first = top + PITCH * 5
    switch_joins = sheet.column(x_switch, first, switches, top_stub=True, join_labels=False)
    # rungs to the switches, from the R1F-R1S6 join where the top stub of the switch stack ends
    for middle, net in joins[4:]:
        sheet.wire(x_chain, middle, x_switch, middle, net)
    assert [m for m, _ in switch_joins] == [m for m, _ in joins[5:]]

    # cascode bias lines
    sheet.column(720, top, [mos("pmos", "PCB", "vcn", "b", "VDD", "VDD"),
                            mos("nmos", "NCB", "vcn", "vcn", "cbr", "VSS"), res("RCB", "cbr", "VSS")])
    sheet.column(960, top, [res("RCP", "VDD", "cpr"), mos("pmos", "PCP", "vcp", "vcp", "cpr", "VDD"),
                            mos("nmos", "NCP", "vcp", "a", "VSS", "VSS")])

    # start-up 1
    startup(sheet, 720, top + 500, 1, "a", "b", "a")

    # ctat branch
    x_r2, x_sw2 = 1440, 1640
    chain = []
    switches = []
    for k in range(6, -1, -1):
        j = 6 - k
        high = "VDD" if k == 6 else f"r2c{j}"
        chain.append(res(f"R2S{k}", high, f"r2c{j + 1}"))
        switches.append(("pmos", f"SW2_{k}", {"D": f"r2c{j + 1}", "G": f"TB{k}", "S": high, "B": "VDD"}, True))
    chain += [res("R2F", "r2c7", "c"), mos("pmos", "MF", "e", "d", "c", "c"), mos("nmos", "ND", "e", "e", "VSS", "VSS")]
    joins = sheet.column(x_r2, top, chain)
    switch_joins = sheet.column(x_sw2, top, switches, top_stub=True, bottom_stub=True, join_labels=False)
    for middle, net in joins[:7]:
        sheet.wire(x_r2, middle, x_sw2, middle, net)
    sheet.column(1200, top, [mos("pmos", "Q", "d", "c", "VDD", "VDD"), mos("nmos", "NMC", "d", "vcn", "dm", "VSS"),
                             mos("nmos", "NM", "dm", "e", "VSS", "VSS")])

    # inverters of the R2 switches
    for bit in range(7):
        sheet.column(1200 + 240 * bit, top + 1100, [mos("pmos", f"INVP{bit}", f"TB{bit}", f"T{bit}", "VDD", "VDD"),
                                                    mos("nmos", f"INVN{bit}", f"TB{bit}", f"T{bit}", "VSS", "VSS")])

    # start-up 2
    startup(sheet, 1960, top, 2, "e", "d", "e")

    # output stage
    sheet.column(1960, top + 400, [mos("pmos", "PR", "rg", "b", "VDD", "VDD"),
                                   mos("nmos", "NR", "rg", "om", "VSS", "VSS")])
    sheet.column(2200, top + 400, [mos("nmos", "NCAS", "IREF", "rg", "om", "VSS"),
                                   mos("nmos", "NOP", "om", "a", "VSS", "VSS")])
    sheet.column(2440, top + 500, [mos("nmos", "NOC", "om", "e", "VSS", "VSS")])
    return sheet


def distribution():
    sheet = Sheet()
    sheet.note(-480, -1000, GENERATED)
    for index, net in enumerate(["VDD", "VSS", "IREF", "VBN", "VBC"]):
        sheet.pin("iopin.sym", -400, -900 + 20 * index, net)
    top = -600

    # pmos mirror, reference branch and cascode bias
    sheet.column(0, top, [mos("pmos", "PREF", "pref", "IREF", "VDD", "VDD"),
                          mos("pmos", "PCREF", "IREF", "vbpc", "pref", "VDD")])
    sheet.column(240, top, [mos("pmos", "PBIAS", "vbpc", "vbpc", "VDD", "VDD"),
                            mos("nmos", "SINK", "vbpc", "VBN", "VSS", "VSS")])

    # start-up of vbpc
    startup(sheet, 0, top + 300, 3, "VBN", "vbpc", "VSS")

    # master with its cascode
    sheet.column(480, top, [mos("pmos", "PMASTER", "pmaster", "IREF", "VDD", "VDD"),
                            mos("pmos", "PCMASTER", "dm", "vbpc", "pmaster", "VDD"),
                            mos("nmos", "MCM", "dm", "VBC", "sm", "VSS"),
                            mos("nmos", "MSM0", "sm", "VBN", "VSS", "VSS")])
    for segment in range(1, 6):
        sheet.column(480 + 240 * segment, top + 300, [mos("nmos", f"MSM{segment}", "sm", "VBN", "VSS", "VSS")])

    # vbc branch
    sheet.column(1920, top, [mos("pmos", "PVBC", "pvbc", "IREF", "VDD", "VDD"),
                             mos("pmos", "PCVBC", "VBC", "vbpc", "pvbc", "VDD"),
                             mos("nmos", "VBCD", "VBC", "VBC", "xv", "VSS"),
                             mos("nmos", "VBCS", "xv", "VBC", "VSS", "VSS")])

    # vmid
    sheet.column(2160, top, [mos("pmos", "PVMID", "pvmid", "IREF", "VDD", "VDD"),
                             mos("pmos", "PCVMID", "vmid", "vbpc", "pvmid", "VDD"),
                             res("RMID", "vmid", "VSS")])

    # drain loop
    sheet.column(2400, top, [mos("pmos", "PTAIL", "ptail", "IREF", "VDD", "VDD"),
                             mos("pmos", "PCTAIL", "vbt", "vbpc", "ptail", "VDD"),
                             mos("nmos", "TD", "vbt", "vbt", "VSS", "VSS")])
    sheet.column(2640, top + 100, [mos("pmos", "L1", "a1", "a1", "VDD", "VDD"),
                                   mos("nmos", "A1", "a1", "dm", "ta1", "VSS"), res("RD1", "ta1", "tail"),
                                   mos("nmos", "TAIL", "tail", "vbt", "VSS", "VSS")])
    sheet.column(2880, top + 100, [mos("pmos", "L2", "a2", "a2", "VDD", "VDD"),
                                   mos("nmos", "A2", "a2", "vmid", "ta2", "VSS"), res("RD2", "ta2", "tail")])
    sheet.column(3120, top + 100, [mos("pmos", "O1", "VBN", "a1", "VDD", "VDD"),
                                   mos("nmos", "N2", "VBN", "n1", "VSS", "VSS")])
    sheet.column(3360, top + 100, [mos("pmos", "O2", "n1", "a2", "VDD", "VDD"),
                                   mos("nmos", "N1", "n1", "n1", "VSS", "VSS")])

    # miller capacitor, two pmos capacitors in series with their channels held at VDD
    sheet.column(3600, top + 100, [res("RM", "VDD", "mx"), mos("pmos", "CM1", "mx", "dm", "mx", "mx"),
                                   mos("pmos", "CM2", "mx", "VBN", "mx", "mx")])
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 xschem/draw.py")
    parser.add_argument("folder", nargs="?", type=Path, default=Path(__file__).resolve().parent,
                        help="where fbdac_ref.sch and fbdac_dist.sch are written (default: xschem/)")
    folder = parser.parse_args(argv).folder
    (folder / "fbdac_ref.sch").write_text(reference().text())
    (folder / "fbdac_dist.sch").write_text(distribution().text())


if __name__ == "__main__":
    main()
