import itertools
import re
import sys
from pathlib import Path

from hand import group, groups, numbers

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def fail(message):
    print(f"groups: {message}", file=sys.stderr)
    sys.exit(1)


def stick_header(path):
    words = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            key, _, rest = line.partition(" ")
            words.setdefault(key, rest.strip())
    output, _, expression = words["function"].partition("=")
    inputs = [port for port in words["ports"].split() if port not in ("VGND", "VNB", "VPB", "VPWR", output.strip())]
    return words["cell"], output.strip(), expression.strip(), inputs


def evaluate(expression, levels):
    """The stick file's function binds as in C, as Python's ~ & ^ | do on 0 and 1."""
    text = re.sub(r"[A-Za-z_]\w*", lambda name: str(levels[name[0]]), expression.replace("!", "~"))
    return eval(text) & 1


def condition(text):
    """A when of literals joined by &, as a set of (name, level)."""
    literals = set()
    for literal in text.split("&"):
        literal = literal.strip()
        literals.add((literal.lstrip("!"), not literal.startswith("!")))
    return frozenset(literals)


def attribute(body, key):
    found = re.findall(rf'^\s*{key}\s*:\s*"([^"]*)"\s*;', body, re.M)
    return found[0] if len(found) == 1 else None


def own_attribute(body, key):
    """An attribute of the group itself, not of a group nested in it."""
    depth, text = 0, []
    for character in body:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth == 0 and character != "}":
            text.append(character)
    return attribute("".join(text), key)


def table(body, name):
    values = numbers(re.search(r"values\s*\((.*?)\);", group(body, f"{name} ("), re.S)[1])
    if not values:
        fail(f"{name} holds no values")
    return values


def side_states(expression, inputs, input):
    """Every level of the other inputs: (condition, sensitising, positive)."""
    others = [name for name in inputs if name != input]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate(expression, {**state, input: 0})
        high = evaluate(expression, {**state, input: 1})
        states.append((frozenset((name, bool(level)) for name, level in state.items()), low != high, high > low))
    return states


def check(lib, stick, timing_per_input, held_per_input):
    cell, output, expression, inputs = stick_header(stick)
    body = group(Path(lib).read_text(), f'cell ("{cell}")')
    out_pin = group(body, f'pin ("{output}")')
    timings = groups(out_pin, "timing ()")
    out_powers = groups(out_pin, "internal_power ()")
    leakage = [attribute(entry, "when") for entry in groups(body, "leakage_power ()")]
    if len(leakage) != 2 ** len(inputs) or len({condition(when) for when in leakage}) != len(leakage):
        fail(f"{cell}: {len(leakage)} leakage states, not {2 ** len(inputs)} distinct ones")

    for input in inputs:
        states = side_states(expression, inputs, input)
        timed = {state: positive for state, sensitising, positive in states if sensitising}
        held = {state for state, sensitising, _ in states if not sensitising}
        mine = [timing for timing in timings if attribute(timing, "related_pin") == input]
        if len(mine) != timing_per_input:
            fail(f"{cell} {input}: {len(mine)} timing groups, not {timing_per_input}")

        # one group for each sensitising side state, with its sense
        conditional = {}
        for timing in mine:
            when = attribute(timing, "when")
            if when is None:
                continue
            state = condition(when)
            if state in conditional:
                fail(f"{cell} {input}: two timing groups when {when}")
            if state not in timed:
                fail(f"{cell} {input}: a timing group when {when}, which is no sensitising side state")
            sense = "positive_unate" if timed[state] else "negative_unate"
            if attribute(timing, "timing_sense") != sense:
                fail(f"{cell} {input} when {when}: {attribute(timing, 'timing_sense')}, not {sense}")
            conditional[state] = timing
        if set(conditional) != set(timed):
            fail(f"{cell} {input}: timing groups for {len(conditional)} of {len(timed)} sensitising side states")

        # for each sense, a group without when that holds the slowest state at every point
        plain = [timing for timing in mine if attribute(timing, "when") is None]
        senses = {positive for positive in timed.values()}
        if len(plain) != len(senses):
            fail(f"{cell} {input}: {len(plain)} groups without when, not {len(senses)}")
        for timing in plain:
            positive = attribute(timing, "timing_sense") == "positive_unate"
            if positive not in senses:
                fail(f"{cell} {input}: a group without when of a sense that no side state has")
            members = [conditional[state] for state, sense in timed.items() if sense == positive]
            for name in TABLES:
                slowest = [max(values) for values in zip(*(table(member, name) for member in members))]
                if table(timing, name) != slowest:
                    fail(f"{cell} {input} {attribute(timing, 'timing_sense')} {name}: the group without when "
                         f"is not the slowest side state at every point")
            first = [table(member, "cell_rise")[0] for member in members]
            print(f"{cell} {input} {attribute(timing, 'timing_sense')}: cell_rise at the first point "
                  f"{table(timing, 'cell_rise')[0]} ns, the slowest of {first}")

        # output power for each sensitising side state
        powers = [condition(attribute(power, "when")) for power in out_powers
                  if attribute(power, "related_pin") == input and attribute(power, "when")]
        if sorted(powers, key=sorted) != sorted(timed, key=sorted):
            fail(f"{cell} {input}: {len(powers)} internal_power groups on {output}, not one for each of "
                 f"{len(timed)} sensitising side states")

        # held edges as internal power on the input pin, each with its when
        in_powers = groups(group(body, f'pin ("{input}")'), "internal_power ()")
        found = [condition(own_attribute(power, "when") or "") for power in in_powers]
        if len(found) != held_per_input or set(found) != held or len(set(found)) != len(found):
            fail(f"{cell} {input}: {len(found)} internal_power groups on the input, not one for each of "
                 f"{len(held)} held side states ({held_per_input} expected)")
        for power in in_powers:
            for name in ("rise_power", "fall_power"):
                table(power, name)
        print(f"{cell} {input}: {len(conditional)} conditional and {len(plain)} default timing groups, "
              f"{len(found)} held edges")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        fail("usage: groups.py LIB STICK TIMING_GROUPS_PER_INPUT HELD_EDGES_PER_INPUT")
    check(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
