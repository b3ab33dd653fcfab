# itadeg output extraction

import math
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
CELL = "itadeg_output"
GDS = os.path.join(ROOT, "build", "layout", f"{CELL}.gds")
OUT = os.path.join(ROOT, "build", "layout", f"{CELL}.extracted.spice")
WORK = os.path.join(ROOT, "build", "layout", "tmp", f"{CELL}-extract")
PORTS = ["VDD", "VSS", "OP", "ON", "OUTP", "OUTN", "VBN", "ENB"]

ACTIV, PSD, CONT, NWELL, NBULAY = (1, 0), (14, 0), (6, 0), (31, 0), (32, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]


class Joins:
    """Nets joined through substrate and well ties."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            keep, drop = (a, b) if not a.startswith("$") else (b, a)
            self.parent[drop] = keep


def run_deck():
    """Devices from the kit's KLayout LVS deck, one finger a device."""
    netlist = os.path.join(WORK, "deck.cir")
    if os.path.exists(netlist):
        os.remove(netlist)
    options = {"input": GDS, "topcell": CELL, "target_netlist": netlist, "report": os.path.join(WORK, "deck.lvsdb"),
               "run_mode": "flat", "thr": "1", "net_only": "true", "no_simplify": "true", "top_lvl_pins": "true"}
    command = ["klayout", "-b", "-r", os.path.join(PDK, "klayout", "tech", "lvs", "sg13g2.lvs")]
    for key, value in options.items():
        command += ["-rd", f"{key}={value}"]
    with open(os.path.join(WORK, "deck.log"), "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=True)
    if not os.path.exists(netlist):
        sys.exit(f"the kit's LVS deck wrote no netlist; see {os.path.join(WORK, 'deck.log')}")
    text = open(netlist).read().replace("\n+", " ")
    return [line.split() for line in text.splitlines() if line[:1] and line[0] in "MDR"]


def ring_nets():
    """{net of the p-well ties: net of the n-well ring contacts} for each isolation box."""
    layout = db.Layout()
    layout.read(GDS)
    cell = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    # trace contacts and metal up to Metal5, named by the labels
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    metals = [l2n.make_layer(layout.layer(*layer), f"metal{n + 1}") for n, layer in enumerate(METALS)]
    vias = [l2n.make_layer(layout.layer(*layer), f"via{n + 1}") for n, layer in enumerate(VIAS)]
    l2n.connect(cont)
    l2n.connect(cont, metals[0])
    for n, metal in enumerate(metals):
        l2n.connect(metal)
        labels = l2n.make_text_layer(layout.layer(METALS[n][0], 25), f"label{n + 1}")
        l2n.connect(metal, labels)
        if n < len(vias):
            l2n.connect(vias[n])
            l2n.connect(metal, vias[n])
            l2n.connect(vias[n], metals[n + 1])
    l2n.extract_netlist()

    def net_at(box):
        point = box.center()
        net = l2n.probe_net(l2n.layer_by_name("cont"), db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        return net.expanded_name() if net else None

    found = {}
    contacts, wells = region(CONT), region(NWELL)
    ties = (region(ACTIV) & region(PSD)) - wells
    rings = region(ACTIV) & wells
    for buried in region(NBULAY).each():
        inside, outside = db.Region(buried), db.Region(buried.bbox().enlarged(1200, 1200))
        tie = next((contacts & (ties & inside)).each(), None)
        ring = next((contacts & (rings & outside)).each(), None)
        if tie is None or ring is None:
            sys.exit("an isolation box lacks a p-well tie or a contact on its n-well ring")
        found[net_at(tie.bbox())] = net_at(ring.bbox())
    return found


def run_magic():
    """Wiring capacitance from Magic, on a flat copy with the top cell's labels only."""
    layout = db.Layout()
    layout.read(GDS)
    cell = layout.top_cell()
    # Drop the texts of the PCells before flattening: each ptap1 carries a 'sub!' that Magic
    # reads as a label, which would join the isolated p-wells, and so OUTP and OUTN, to VSS.
    for index in cell.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    cell.flatten(True)
    cell.name = "flat"
    layout.write(os.path.join(WORK, "flat.gds"))

    script = os.path.join(WORK, "capacitance.tcl")
    with open(script, "w") as tcl:
        tcl.write("crashbackups stop\ndrc off\ngds read flat.gds\nload flat\nselect top cell\nexpand\n"
                  "extract do local\next2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\n"
                  "ext2spice cthresh 0\nextract no resistance\nextract all\next2spice -o flat.spice\nquit -noprompt\n")
    with open(os.path.join(WORK, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(PDK, "magic", "ihp-sg13g2.magicrc"), script],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)
    capacitors = []
    for line in open(os.path.join(WORK, "flat.spice")):
        words = line.split()
        if words and words[0][0] == "C":
            capacitors.append((words[1], words[2], number(words[3])))
    return capacitors


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?\w*", text.lower())
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match[1]) * scale.get(match[2], 1)


def port(net):
    """A Magic or deck net on the schematic's names; the substrate is VSS."""
    net = net.strip("\\").rstrip("!")
    for name in PORTS:
        if net.upper() == name:
            return name
    if net.lower() in ("sub", "vsubs", "substrate"):
        return "VSS"
    sys.exit(f"net {net} is no port of {CELL}")


def main():
    print(f"extracting {CELL}")
    os.makedirs(WORK, exist_ok=True)

    # resolve the ties, then the rings of the isolation boxes
    print("  devices from the kit's LVS deck")
    elements, joins = run_deck(), Joins()
    for words in elements:
        if words[0][0] == "R" and words[3] in ("ptap1", "ntap1"):
            joins.join(words[1].strip("\\"), words[2].strip("\\"))
    print("  n-well rings")
    rings = {joins.find(tie): net for tie, net in ring_nets().items()}

    lines = []
    for n, words in enumerate(elements):
        nets = [joins.find(word.strip("\\")) for word in words[1:5]]
        values = {key.lower(): value for key, value in (word.split("=") for word in words if "=" in word)}
        if words[0][0] == "M":
            sizes = " ".join(f"{key}={values[key]}" for key in ("w", "l", "as", "ad", "ps", "pd"))
            lines.append(f"X{n} {' '.join(port(net) for net in nets)} {words[5]} {sizes} pre_layout=0")
        elif words[0][0] == "D" and words[4] == "isolbox":
            area, perimeter = number(values["a"]) * 1e12, number(values["p"]) * 1e6
            half = perimeter / 4
            spread = math.sqrt(max(half * half - area, 0))
            width, length = half + spread, half - spread
            well = rings.get(nets[0])
            if well is None:
                sys.exit(f"no n-well ring found for the isolation box on {nets[0]}")
            lines.append(f"X{n} {port(nets[0])} {port(well)} {port(nets[2])} isolbox w={width:.4g}u l={length:.4g}u")

    # add Magic's wiring capacitance on the same names
    print("  wiring capacitance from Magic")
    total, wiring = 0.0, {}
    for a, b, farads in run_magic():
        pair = tuple(sorted((port(a), port(b))))
        if pair[0] != pair[1] and farads > 0:
            wiring[pair] = wiring.get(pair, 0.0) + farads
    for n, ((a, b), farads) in enumerate(sorted(wiring.items())):
        lines.append(f"Cw{n} {a} {b} {farads:.6g}")
        total += farads

    with open(OUT, "w") as netlist:
        netlist.write(f"* {CELL}, devices from the kit's LVS deck and wiring capacitance from Magic\n")
        netlist.write(f".subckt {CELL} {' '.join(PORTS)}\n" + "\n".join(lines) + f"\n.ends {CELL}\n")
    print(f"wrote {os.path.relpath(OUT, ROOT)}, {len(lines) - len(wiring)} devices and {total * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    main()
