"""Merge MOS fingers of an extracted netlist"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
CAPACITORS = {"cap_cmim", "cap_rfcmim", "cparasitic"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
DIFFUSION = {"as": "p", "ad": "p", "ps": "u", "pd": "u"}
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1)


def spice_number(value, unit):
    if value == 0:
        return "0"
    text = f"{value / SCALES[unit]:.6g}"
    return text + unit if "e" not in text else f"{value:.6g}"


def fields(text):
    """Positional fields and key=value fields of an instance line, without its inline comment."""
    words = re.sub(r"\s*=\s*", "=", re.sub(r"\s\$.*|;.*", "", text)).split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[:first], words[first:]


def model_of(positional):
    return positional[-1] if len(positional) > 1 else ""


def statements(lines):
    """Items [line number, joined text, raw lines]; comments and blank lines stand alone with text None."""
    items = []
    last = None
    for line_number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"line {line_number}: a continuation with no line to continue")

            # Take comments between a line and its continuation into the line, as ngspice skips them
            between = [raw for item in items[last + 1:] for raw in item[2]]
            del items[last + 1:]
            items[last][1] += " " + stripped[1:].strip()
            items[last][2] += between + [line]
        elif not stripped or stripped.startswith("*"):
            items.append([line_number, None, [line]])
        else:
            last = len(items)
            items.append([line_number, stripped, [line]])
    return items


def parse_mos(text, line_number=0):
    """(name, [drain, gate, source, body], model, {key: value}, {key: text}) of a kit MOS, or None for other lines."""
    positional, assignments = fields(text)
    if text[0] not in "xX" or not MOS.fullmatch(model_of(positional)):
        return None
    where = f"line {line_number}: {positional[0]}"
    if len(positional) != 6:
        raise NetlistError(f"{where}: {len(positional) - 2} nets where a MOS has 4")

    # Read the parameters
    values, texts = {}, {}
    for word in assignments:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or key in texts:
            raise NetlistError(f"{where}: can't read {word!r}")
        try:
            values[key] = number(value)
        except NetlistError as error:
            raise NetlistError(f"{where}: {key}: {error}") from None
        texts[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: no {key}")
    if values.get("m", 1) <= 0:
        raise NetlistError(f"{where}: m={texts['m']}")
    return positional[0], positional[1:5], positional[5], values, texts


def group_key(scope, mos):
    _, (drain, gate, source, body), model, values, _ = mos
    others = tuple(sorted((key, float(f"{value:.12g}")) for key, value in values.items()
                          if key not in DIFFUSION and key != "m"))
    return scope, model.lower(), gate, body, tuple(sorted((drain, source))), others


def merge(fingers):
    """One instance line for a group of fingers, in the first finger's orientation."""
    name, nets, model, _, texts = fingers[0]

    # Sum the diffusion over the fingers, a swapped finger's source side to the drain
    count = 0
    sums = dict.fromkeys(DIFFUSION, 0.0)
    for _, finger_nets, _, values, _ in fingers:
        multiplier = values.get("m", 1)
        swapped = finger_nets[0] != nets[0]
        for key in DIFFUSION:
            sums[SWAPPED[key] if swapped else key] += multiplier * values.get(key, 0)
        count += multiplier

    # Swap drain and source when only the drain side has area: the kit reads as=0 as not given and replaces
    # all four values with its own
    if sums["as"] == 0 and sums["ad"] > 0:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        sums = {SWAPPED[key]: value for key, value in sums.items()}

    # Write one finger's diffusion and m for the count
    words = [name, *nets, model]
    for key in [*texts, *(key for key in DIFFUSION if key not in texts)]:
        if key in DIFFUSION:
            words.append(f"{key}={spice_number(sums[key] / count, DIFFUSION[key])}")
        elif key != "m":
            words.append(f"{key}={texts[key]}")
    words.append(f"m={count:g}")
    return " ".join(words) + "\n"


def merge_netlist(text):
    """The merged netlist's text and its counts."""
    items = statements(text.splitlines(keepends=True))
    if not any(item[1] for item in items):
        raise NetlistError("empty netlist")

    # Group the fingers within each subcircuit
    groups = {}
    found = {}
    stack, scopes = [], 0
    counts = dict.fromkeys(("instances", "fingers", "capacitors", "mim"), 0)
    for index, (line_number, statement, _) in enumerate(items):
        if statement is None:
            continue
        word = statement.split()[0].lower()
        if word == ".subckt":
            scopes += 1
            stack.append(scopes)
        elif word == ".ends":
            if not stack:
                raise NetlistError(f"line {line_number}: .ends with no .subckt")
            stack.pop()
        elif word[0] == "c":
            counts["capacitors"] += 1
        elif word[0] == "x":
            counts["instances"] += 1
            mos = parse_mos(statement, line_number)
            if mos:
                counts["fingers"] += 1
                found[index] = mos
                groups.setdefault(group_key(stack[-1] if stack else 0, mos), []).append(index)
            elif model_of(fields(statement)[0]).lower() in CAPACITORS:
                counts["mim"] += 1
    if not scopes:
        raise NetlistError("no .subckt")
    if stack:
        raise NetlistError(".subckt with no .ends")

    # Write the first finger of each group as the group and leave out the rest
    replaced = {}
    for members in groups.values():
        if len(members) > 1:
            replaced[members[0]] = merge([found[index] for index in members])
            replaced.update(dict.fromkeys(members[1:], ""))
    output = []
    for index, (_, _, raw) in enumerate(items):
        if index in replaced:
            output += [line for line in raw if not line.strip() or line.lstrip().startswith("*")]
            output.append(replaced[index])
        else:
            output += raw
    counts["groups"] = len(groups)
    return "".join(output), counts


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    source, target = map(Path, arguments)
    try:
        text, counts = merge_netlist(source.read_text())
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")

    # Write beside the target first, so a failed write leaves no partial netlist
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    partial.replace(target)
    out = counts["instances"] - counts["fingers"] + counts["groups"]
    print(f"merge_fingers: {source.name}: {counts['instances']} instances in ({counts['fingers']} MOS fingers), "
          f"{out} out ({counts['groups']} MOS); kept {counts['capacitors']} wiring and {counts['mim']} MIM "
          f"capacitors; wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
