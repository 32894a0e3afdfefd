import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

EPSILON_0 = 8.854187817e-12


def fail(message):
    print(f"hand: {message}", file=sys.stderr)
    sys.exit(1)


def group(text, head):
    """The body of the first group that starts with head, up to its matching brace."""
    start = text.find(head)
    if start < 0:
        fail(f"no {head}")
    depth, at = 0, text.index("{", start)
    for end in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[at + 1:end]
    fail(f"{head} is not closed")


def groups(text, head):
    found, rest = [], text
    while head in rest:
        body = group(rest, head)
        found.append(body)
        rest = rest[rest.index(body) + len(body):]
    return found


def numbers(text):
    return [float(word) for word in re.findall(r"-?\d+\.?\d*(?:e[-+]?\d+)?", text)]


def oxide_capacitance(model):
    """F/m2 of the kit's model, from epsrox and toxe of its first bin."""
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous/models_fet.spice")
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.M)
    if not start:
        fail(f"{path} has no .subckt {model}")
    body = text[start.end():]
    toxe = re.search(r"toxe\s*=\s*([-+\d.eE]+)", body)
    epsrox = re.search(r"epsrox\s*=\s*([-+\d.eE]+)", body)
    if not toxe or not epsrox:
        fail(f"no toxe or epsrox after .subckt {model}")
    return EPSILON_0 * float(epsrox[1]) / float(toxe[1])


def gate_capacitance(netlist, pin):
    """Sum of W L Cox of the devices whose gate is the pin, in pF."""
    total, count = 0.0, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if words[2] != pin:
            continue
        width, length = float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
        total += oxide_capacitance(words[5]) * width * length
        count += 1
    if count == 0:
        fail(f"no gate on {pin} in {netlist}")
    return total * 1e12, count


def liberty_capacitance(lib, cell, pin):
    body = group(group(Path(lib).read_text(), f'cell ("{cell}")'), f'pin ("{pin}")')
    found = re.search(r"^\s*capacitance\s*:\s*([-\d.eE+]+)\s*;", body, re.M)
    if not found:
        fail(f"{lib}: {cell}/{pin} has no capacitance")
    return float(found[1])


def liberty_delay(lib, cell, output, related, when, table, slew, load):
    pin = group(group(Path(lib).read_text(), f'cell ("{cell}")'), f'pin ("{output}")')
    for timing in groups(pin, "timing ()"):
        if f'related_pin : "{related}"' in timing and f'when : "{when}"' in timing:
            body = group(timing, f"{table} (")
            index_1 = numbers(re.search(r'index_1\s*\("([^"]*)"', body)[1])
            index_2 = numbers(re.search(r'index_2\s*\("([^"]*)"', body)[1])
            values = numbers(re.search(r"values\s*\((.*?)\);", body, re.S)[1])
            row = next((k for k, value in enumerate(index_1) if math.isclose(value, slew, rel_tol=1e-6)), None)
            column = next((k for k, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-6)), None)
            if row is None or column is None:
                fail(f"slew {slew} ns and load {load} pF are no grid point of {cell} {related} when {when}")
            return values[row * len(index_2) + column]
    fail(f"{lib}: {cell} has no timing group from {related} when {when}")


def wiring_capacitance(netlist, pin):
    """Sum of the extracted capacitors on the pin, in pF, which the gate area leaves out."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and pin in words[1:3]:
            total += float(words[3])
    return total * 1e12


def capacitance(netlist, lib, cell, pin):
    estimate, count = gate_capacitance(netlist, pin)
    wiring = wiring_capacitance(netlist, pin)
    stated = liberty_capacitance(lib, cell, pin)
    error = estimate / stated - 1
    print(f"{cell}/{pin}: {count} gates, W L Cox {estimate * 1e3:.3f} fF against Liberty {stated * 1e3:.3f} fF "
          f"({100 * error:+.1f} %); with the extracted wiring's {wiring * 1e3:.3f} fF, {(estimate + wiring) * 1e3:.3f} fF")
    if abs(error) > 0.30:
        fail(f"{cell}/{pin} differs by more than 30 %")


def delay(deck, netlist, lib, run):
    run = Path(run)
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(deck, run / "point.sp")
    shutil.copy(netlist, run / "xor2_1.spice")
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"error|failed", log, re.I):
        fail(f"ngspice run failed, log in {run / 'run.log'}")
    found = re.findall(r"^point_delay\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        fail(f"no point_delay line in {run / 'run.log'}")
    simulated = float(found[0]) * 1e9
    stated = liberty_delay(lib, "xor2_1", "X", "A", "!B", "cell_rise", 0.2963, 0.016)
    error = stated / simulated - 1
    print(f"xor2_1 A to X rise with B low at 0.2963 ns and 16 fF: Liberty {stated * 1e3:.2f} ps, "
          f"plain deck {simulated * 1e3:.2f} ps ({100 * error:+.2f} %)")
    if abs(error) > 0.02:
        fail("the delays differ by more than 2 %")


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "capacitance":
        capacitance(*sys.argv[2:])
    elif len(sys.argv) == 6 and sys.argv[1] == "delay":
        delay(*sys.argv[2:])
    else:
        fail("usage: hand.py capacitance NETLIST LIB CELL PIN | delay DECK NETLIST LIB RUN")
