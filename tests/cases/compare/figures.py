import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "charz"))
from hand import group, groups, numbers  # noqa: E402


def fail(message):
    print(f"figures: {message}", file=sys.stderr)
    sys.exit(1)


def read_comparison(path):
    """The .cmp file: its point, and each cell's side states and leakage by role."""
    result = {"states": {"ours": {}, "kit": {}}, "leakage": {"ours": {}, "kit": {}}, "inputs": {}}
    for line in Path(path).read_text().splitlines()[1:]:
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            result["vdd"] = float(words[2])
        elif words[0] in ("slew", "load"):
            result[words[0]] = float(words[1])
        elif words[0] == "cell":
            result.setdefault("cells", {})[words[1]] = words[2]
        elif words[0] == "inputs":
            result["inputs"][words[1]] = words[2:]
        elif words[0] == "state":
            values = [float(word) for word in words[5:]]
            result["states"][words[1]][(words[2], words[3])] = dict(
                positive=words[4] == "positive", delay_rise=values[0], delay_fall=values[1],
                transition_rise=values[2], transition_fall=values[3], energy_rise=values[4], energy_fall=values[5])
        elif words[0] == "leakage":
            result["leakage"][words[1]][words[2]] = float(words[3])
    for key in ("vdd", "slew", "load"):
        if key not in result:
            fail(f"{path} has no {key}")
    if not result["states"]["ours"] or not result["states"]["kit"]:
        fail(f"{path} lacks the side states of a cell")
    return result


def when_of(input_name, bits, inputs):
    held = [name for name in inputs if name != input_name]
    return "&".join(("" if bit == "1" else "!") + name for name, bit in zip(held, bits))


def table_at(body, head, slew, load):
    table = group(body, f"{head} (")
    index_1 = numbers(re.search(r'index_1\s*\("([^"]*)"', table)[1])
    index_2 = numbers(re.search(r'index_2\s*\("([^"]*)"', table)[1])
    values = numbers(re.search(r"values\s*\((.*?)\);", table, re.S)[1])
    row = next((k for k, value in enumerate(index_1) if math.isclose(value, slew, rel_tol=1e-6)), None)
    column = next((k for k, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-6)), None)
    if row is None or column is None:
        fail(f"slew {slew} ns and load {load} pF are no grid point of {head}")
    return values[row * len(index_2) + column]


def within(name, simulated, stated, share, scale=None):
    error = (simulated - stated) / (scale if scale is not None else stated)
    print(f"{name}: deck {simulated:.6g}, Liberty {stated:.6g} ({100 * error:+.2f} %)")
    return abs(error) <= share


def liberty(path, lib, cell):
    """Our figures from the deck against our Liberty at the same slew and load, within 2 %."""
    comparison = read_comparison(path)
    slew, load, inputs = comparison["slew"], comparison["load"], comparison["inputs"]["ours"]
    body = group(Path(lib).read_text(), f'cell ("{cell}")')
    outputs = [pin for pin in groups(body, "pin (") if re.search(r'direction\s*:\s*"?output', pin)]
    if len(outputs) != 1:
        fail(f"{lib}: {cell} has no single output pin")
    output = outputs[0]
    good = True
    for (input_name, bits), state in sorted(comparison["states"]["ours"].items()):
        when = when_of(input_name, bits, inputs)
        timing = [t for t in groups(output, "timing ()") if f'related_pin : "{input_name}"' in t and f'when : "{when}"' in t]
        power = [p for p in groups(output, "internal_power ()")
                 if f'related_pin : "{input_name}"' in p and f'when : "{when}"' in p]
        if len(timing) != 1 or len(power) != 1:
            fail(f"{lib}: {cell} has no single timing and internal_power group from {input_name} when {when}")
        label = f"{input_name} when {when}"
        for head, key in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
                          ("rise_transition", "transition_rise"), ("fall_transition", "transition_fall")):
            good &= within(f"{label} {head}", state[key], table_at(timing[0], head, slew, load), 0.02)
        rise = table_at(power[0], "rise_power", slew, load)
        fall = table_at(power[0], "fall_power", slew, load)
        cycle = state["energy_rise"] + state["energy_fall"]
        good &= within(f"{label} energy of a rise and a fall", cycle, rise + fall, 0.02)
        # each edge within 2 % of the cycle, so that an edge taken for the other shows
        good &= within(f"{label} rise_power", state["energy_rise"], rise, 0.02, rise + fall)
        good &= within(f"{label} fall_power", state["energy_fall"], fall, 0.02, rise + fall)
    for leakage in groups(body, "leakage_power ()"):
        when = re.search(r'when\s*:\s*"([^"]*)"', leakage)[1]
        value = float(re.search(r"value\s*:\s*([-\d.eE+]+)", leakage)[1])
        bits = "".join("0" if f"!{name}" in when.split("&") else "1" for name in inputs)
        if bits not in comparison["leakage"]["ours"]:
            fail(f"{path} has no leakage in state {bits}")
        good &= within(f"leakage when {when}", comparison["leakage"]["ours"][bits], value, 0.02)
    if not good:
        fail("a figure of the deck differs from the Liberty by more than 2 %")


def same(path):
    """Both cells from one netlist: the kit's column equals ours within 0.1 %."""
    comparison = read_comparison(path)
    ours, kit = comparison["states"]["ours"], comparison["states"]["kit"]
    if ours.keys() != kit.keys():
        fail("the cells' side states differ")
    worst = 0.0
    for key, state in ours.items():
        for name, value in state.items():
            if name != "positive":
                worst = max(worst, abs(kit[key][name] - value) / abs(value))
    for bits, value in comparison["leakage"]["ours"].items():
        worst = max(worst, abs(comparison["leakage"]["kit"][bits] - value) / value)
    print(f"the largest difference between the two columns is {100 * worst:.4f} %")
    if worst > 0.001:
        fail("the columns of one netlist differ by more than 0.1 %")


def net_capacitance(netlist, cell, net):
    """Sum of the extracted capacitors on one net of the subcircuit, in pF."""
    total, inside = 0.0, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) >= 4 and words[0][0] in "Cc" and net in words[1:3]:
            total += float(words[3])
    return total * 1e12


def energy(path, netlist):
    """The kit cell's supply energy as X rises with A and B low, against C V2 of the load and X."""
    comparison = read_comparison(path)
    cell = comparison["cells"]["kit"]
    state = comparison["states"]["kit"].get(("A", "0"))
    if state is None or not state["positive"]:
        fail("the kit's cell has no positive side state of A with B low")
    vdd, load = comparison["vdd"], comparison["load"]
    supplied = state["energy_rise"] + load * vdd * vdd
    output = net_capacitance(netlist, cell, "X")
    estimate = vdd * vdd * (load + output)
    ratio = supplied / estimate
    print(f"{cell}, X rising with A and B low: the supply gives {supplied * 1e3:.2f} fJ over the edge (the figure "
          f"{state['energy_rise'] * 1e3:.2f} fJ and the load's {load * vdd * vdd * 1e3:.2f} fJ); V2 (C load {load * 1e3:.2f} fF "
          f"+ C of X {output * 1e3:.3f} fF) is {estimate * 1e3:.2f} fJ, a ratio of {ratio:.3f}")
    if not 1.0 <= ratio <= 1.2:
        fail("the supply's energy over the edge lies outside 1.0 to 1.2 times the estimate")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "liberty":
        liberty(*sys.argv[2:])
    elif len(sys.argv) == 3 and sys.argv[1] == "same":
        same(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "energy":
        energy(*sys.argv[2:])
    else:
        fail("usage: figures.py liberty CMP LIB CELL | same CMP | energy CMP NETLIST")
