import argparse
import re
import shutil
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

# each net's total capacitance and the delay must agree within these; the capacitance
# floor keeps nets of a few attofarads from failing on the last printed digit
CAPACITANCE_RATIO = 1.02
CAPACITANCE_FLOOR_FF = 0.002
DELAY_RATIO = 1.02

DECK = Path(__file__).with_name("delay.sp")
DECK_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
TRANSISTOR = re.compile(r"^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?$", re.I)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


class Unusable(Exception):
    pass


class Netlist:
    def __init__(self, path, cell):
        self.path = Path(path)
        self.name = None
        self.ports = []
        self.transistors = []
        self.capacitors = []
        if not self.path.is_file():
            raise Unusable(f"{self.path}: missing netlist")
        ended = False
        for number, line in enumerate(self.path.read_text(errors="replace").splitlines(), 1):
            words = re.sub(r"\s\$.*$", "", line).split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            place = f"{self.path}:{number}"
            if ended:
                raise Unusable(f"{place}: a line after .ends")
            if head == ".subckt":
                if self.name is not None or len(words) < 2:
                    raise Unusable(f"{place}: a second or empty .subckt line")
                self.name, self.ports = words[1], words[2:]
            elif head == ".ends":
                if self.name is None or len(words) > 2 or words[1:] not in ([], [self.name]):
                    raise Unusable(f"{place}: .ends without its .subckt")
                ended = True
            elif self.name is None:
                raise Unusable(f"{place}: a line before .subckt")
            elif head.startswith("x"):
                self.transistors.append(self.transistor(words, place))
            elif head.startswith("c"):
                self.capacitors.append(self.capacitor(words, place))
            else:
                raise Unusable(f"{place}: unexpected line '{line.strip()}'")
        if self.name is None:
            raise Unusable(f"{self.path}: no .subckt")
        if not ended:
            raise Unusable(f"{self.path}: no .ends")
        if self.name != cell:
            raise Unusable(f"{self.path}: the subcircuit is {self.name}, expected {cell}")
        if len(set(self.ports)) != len(self.ports):
            raise Unusable(f"{self.path}: a port given twice")
        if not self.transistors:
            raise Unusable(f"{self.path}: no transistors")

    @staticmethod
    def transistor(words, place):
        if len(words) < 6 or not TRANSISTOR.match(words[5]):
            raise Unusable(f"{place}: {words[0]} is no 1.8 V transistor of the kit")
        for word in words[6:]:
            if "=" not in word:
                raise Unusable(f"{place}: '{word}' is no parameter")
        return {"model": words[5], "gate": words[2], "diffusion": sorted([words[1], words[3]]), "body": words[4]}

    @staticmethod
    def capacitor(words, place):
        if len(words) != 4:
            raise Unusable(f"{place}: a capacitor takes two nodes and a value")
        value = NUMBER.match(words[3])
        if not value:
            raise Unusable(f"{place}: '{words[3]}' is no capacitance")
        farad = float(value[1]) * SCALE.get((value[2] or "").lower(), 1.0)
        if farad < 0:
            raise Unusable(f"{place}: negative capacitance {words[3]}")
        if words[1] == words[2]:
            raise Unusable(f"{place}: both ends on {words[1]}")
        return words[1], words[2], farad

    def nets(self):
        found = set(self.ports)
        for device in self.transistors:
            found.update([device["gate"], device["body"], *device["diffusion"]])
        for first, second, _ in self.capacitors:
            found.update([first, second])
        return found

    def totals_ff(self):
        total = defaultdict(float)
        for first, second, farad in self.capacitors:
            total[first] += farad * 1e15
            total[second] += farad * 1e15
        return total


def match_nets(left, right):
    """Pairs of nets with the same place in the transistor graph; ports pair by name.

    Device sizes are left out on purpose, so that a netlist with other widths still
    pairs its nets and is judged on its capacitance and delay alone."""
    sides = [left, right]
    label = [{}, {}]
    for side, netlist in enumerate(sides):
        roles = defaultdict(list)
        for device in netlist.transistors:
            roles[device["gate"]].append((device["model"], "gate"))
            roles[device["body"]].append((device["model"], "body"))
            for net in device["diffusion"]:
                roles[net].append((device["model"], "diffusion"))
        for net in netlist.nets():
            if net in netlist.ports:
                label[side][net] = ("port", net)
            else:
                label[side][net] = ("inner", tuple(sorted(roles[net])))

    # refine both sides together until the classes stop splitting
    classes = -1
    while True:
        names = {}
        for side in (0, 1):
            names.update({value: None for value in label[side].values()})
        for index, value in enumerate(sorted(names, key=repr)):
            names[value] = index
        label = [{net: names[value] for net, value in label[side].items()} for side in (0, 1)]
        if len(names) == classes:
            break
        classes = len(names)
        refined = [{}, {}]
        for side, netlist in enumerate(sides):
            touches = defaultdict(list)
            for device in netlist.transistors:
                signature = (device["model"], label[side][device["gate"]],
                             tuple(sorted(label[side][net] for net in device["diffusion"])), label[side][device["body"]])
                touches[device["gate"]].append(("gate", signature))
                touches[device["body"]].append(("body", signature))
                for net in device["diffusion"]:
                    touches[net].append(("diffusion", signature))
            for net, value in label[side].items():
                refined[side][net] = (value, tuple(sorted(touches[net])))
        label = refined

    members = [defaultdict(list), defaultdict(list)]
    for side in (0, 1):
        for net, value in label[side].items():
            members[side][value].append(net)
    pairs, alone, ambiguous = [], [[], []], []
    for value in sorted(set(members[0]) | set(members[1])):
        first, second = sorted(members[0][value]), sorted(members[1][value])
        if len(first) == 1 and len(second) == 1:
            pairs.append((first[0], second[0]))
        elif len(first) == len(second):
            ambiguous.append((first, second))
        else:
            alone[0].extend(first)
            alone[1].extend(second)
    return pairs, alone, ambiguous


def capacitance(arguments):
    left, right = (Netlist(path, arguments.cell) for path in (arguments.left, arguments.right))
    if left.ports != right.ports:
        print(f"compare.py: the ports differ: {' '.join(left.ports)} in {left.path}, "
              f"{' '.join(right.ports)} in {right.path}", file=sys.stderr)
        return 1
    pairs, alone, ambiguous = match_nets(left, right)
    if ambiguous:
        described = "; ".join(f"{' '.join(first)} against {' '.join(second)}" for first, second in ambiguous)
        raise Unusable(f"nets that the transistors can't tell apart: {described}")

    left_total, right_total = left.totals_ff(), right.totals_ff()
    failed = 0
    print(f"{'net (left = right)':<28} {'left fF':>10} {'right fF':>10} {'ratio':>7}")
    for first, second in sorted(pairs, key=lambda pair: (pair[0] not in left.ports, pair[0])):
        a, b = left_total[first], right_total[second]
        ratio = max(a, b) / min(a, b) if min(a, b) > 0 else float("inf") if max(a, b) > 0 else 1.0
        name = first if first == second else f"{first} = {second}"
        within = ratio <= CAPACITANCE_RATIO or abs(a - b) <= CAPACITANCE_FLOOR_FF
        print(f"{name:<28} {a:10.5f} {b:10.5f} {ratio:7.4f}{'' if within else '  FAIL'}")
        if not within:
            failed += 1
    for side, netlist, other in ((0, left, right), (1, right, left)):
        for net in sorted(alone[side]):
            print(f"compare.py: net {net} of {netlist.path} has no match in {other.path}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"compare.py: nets failing: {failed} (a ratio above {CAPACITANCE_RATIO} and a difference above "
              f"{CAPACITANCE_FLOOR_FF} fF, or no match)", file=sys.stderr)
        return 1
    print(f"compare.py: capacitance of {len(pairs)} nets agrees within a ratio of {CAPACITANCE_RATIO} "
          f"or {CAPACITANCE_FLOOR_FF} fF")
    return 0


def delay(arguments):
    netlists = [Netlist(path, "xor2_1") for path in (arguments.left, arguments.right)]
    for netlist in netlists:
        if netlist.ports != DECK_PORTS:
            raise Unusable(f"{netlist.path}: ports {' '.join(netlist.ports)}, the deck drives {' '.join(DECK_PORTS)}")
    if not DECK.is_file():
        raise Unusable(f"{DECK}: missing deck")
    run = Path(arguments.run)
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)

    # each netlist under a subcircuit name of its own, so that one deck holds both
    for side, netlist in zip(("left", "right"), netlists):
        lines = []
        for line in netlist.path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                line = " ".join([words[0], f"xor2_1_{side}", *words[2:]])
            elif words and words[0].lower() == ".ends":
                line = ".ends"
            lines.append(line)
        (run / f"{side}.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(DECK, run / "delay.sp")
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n")

    try:
        done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=run, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise Unusable("ngspice is not found")
    except subprocess.TimeoutExpired:
        raise Unusable(f"ngspice ran past 600 s in {run}")
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"error|failed", log, re.I):
        raise Unusable(f"the ngspice run failed (exit {done.returncode}), log in {run / 'run.log'}")

    figures = {}
    for name in ("delay_left", "delay_right", "low_left", "low_right", "high_left", "high_right"):
        found = re.findall(rf"^{name}\s+(\S+)\s*$", log, re.M)
        if len(found) != 1 or not NUMBER.match(found[0]):
            raise Unusable(f"{run / 'run.log'}: {len(found)} readable lines of {name}, expected 1")
        figures[name] = float(found[0])
    for side in ("left", "right"):
        if figures[f"low_{side}"] > 0.18 or figures[f"high_{side}"] < 1.62:
            raise Unusable(f"{run / 'run.log'}: X of the {side} netlist goes from {figures[f'low_{side}']:.3f} V "
                           f"to {figures[f'high_{side}']:.3f} V, not from rail to rail")
        if figures[f"delay_{side}"] <= 0:
            raise Unusable(f"{run / 'run.log'}: the {side} delay is {figures[f'delay_{side}']}")

    a, b = figures["delay_left"] * 1e12, figures["delay_right"] * 1e12
    ratio = max(a, b) / min(a, b)
    print(f"xor2_1 A to X rising, B low, 0.1317 ns from 20 to 80 %, 16 fF: left {a:.2f} ps, right {b:.2f} ps, "
          f"ratio {ratio:.4f}")
    if ratio > DELAY_RATIO:
        print(f"compare.py: the delays differ by a ratio of {ratio:.4f}, more than {DELAY_RATIO}", file=sys.stderr)
        return 1
    print(f"compare.py: the delays agree within a ratio of {DELAY_RATIO}")
    return 0


def main():
    parser = argparse.ArgumentParser(prog="compare.py",
                                     description="two extractions of one cell: each net's capacitance, one delay")
    commands = parser.add_subparsers(dest="command", required=True)
    each = commands.add_parser("capacitance", help="each net's total capacitance")
    each.add_argument("--cell", required=True)
    one = commands.add_parser("delay", help="xor2_1, A to X rising with B low")
    one.add_argument("--run", required=True, help="the folder of the deck")
    for command in (each, one):
        command.add_argument("left")
        command.add_argument("right")
    arguments = parser.parse_args()
    try:
        status = capacitance(arguments) if arguments.command == "capacitance" else delay(arguments)
    except Unusable as error:
        print(f"compare.py: {error}", file=sys.stderr)
        status = 2
    except OSError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)


if __name__ == "__main__":
    main()
