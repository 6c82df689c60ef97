import re
import sys
from collections import defaultdict
from pathlib import Path

# Magic writes every finger of a drawn transistor as a device of its own width. The kit picks a
# model bin from the device's width, so a unit's w=16 nf=4 source would be simulated as four w=4
# devices of another bin, and the fourfold device count triples the run time of every loop bench.
# This script joins the fingers back into the schematic's devices: fingers in parallel (same model,
# length, gate, bulk and source-drain pair) form one group, and the group is cut into the devices
# that the schematic has in that place. Wiring capacitance is copied as Magic wrote it.

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise MergeError(f"can't read the number {text}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1)


def is_fet(words):
    return len(words) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[5]) is not None


# SCHEMATIC
def flatten(path, top):
    """Every transistor of the top cell as (model, l, finger w, nf, d, g, s, b, name), with flat names."""
    # netlist/cp.spice defines its unit cells inside the pump's own .subckt
    cells, open_cells = {}, []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cells[words[1]] = (words[2:], [])
            open_cells.append(words[1])
        elif words[0].lower() == ".ends":
            open_cells.pop()
        elif open_cells:
            cells[open_cells[-1]][1].append(words)

    def walk(cell, nets, prefix):
        ports, lines = cells[cell]
        local = dict(zip(ports, nets))
        name = lambda net: local.get(net, prefix + net)
        for words in lines:
            if words[0][0].upper() != "X":
                continue
            if is_fet(words):
                params = dict(word.split("=", 1) for word in words[6:])
                fingers = int(params.get("nf", "1"))
                width = number(params["w"]) / fingers
                yield (words[5], number(params["l"]), round(width, 4), fingers,
                       *(name(net) for net in words[1:5]), prefix + words[0].lower())
            elif words[-1] in cells:
                child = words[-1]
                yield from walk(child, [name(net) for net in words[1:-1]],
                                prefix + words[0].lower() + "_")

    return list(walk(top, cells[top][0], ""))


def named(net):
    return not re.fullmatch(r"net_[0-9_]+", net) and not re.fullmatch(r"a_[-0-9_]+#", net)


def group_key(model, length, width, gate, bulk, drain, source):
    return model, length, width, gate, bulk, tuple(sorted((drain, source)))


def partitions(schematic):
    """The schematic's devices grouped as the extraction groups its fingers."""
    groups = defaultdict(list)
    for model, length, width, fingers, drain, gate, source, bulk, name in schematic:
        groups[group_key(model, length, width, gate, bulk, drain, source)].append((fingers, name, drain, source))
    return groups


def match(key, count, schematic, used):
    # Nets that Magic named after a label must agree; the rest are free. Of groups alike in every
    # way the first not yet taken lends its devices' names, so that benches can probe them.
    model, length, width, gate, bulk, pair = key
    found = []
    for s_key, devices in schematic.items():
        s_model, s_length, s_width, s_gate, s_bulk, s_pair = s_key
        if (s_model, s_length, s_width) != (model, length, width) or sum(device[0] for device in devices) != count:
            continue
        nets = [(gate, s_gate), (bulk, s_bulk)]
        if all(not named(a) or a == b for a, b in nets) and any(
                all(not named(a) or a == b for a, b in zip(pair, order)) for order in (s_pair, s_pair[::-1])):
            found.append(s_key)
    if not found:
        raise MergeError(f"no schematic device for {count} fingers of {model} l={length} w={width} "
                         f"on gate {gate}, bulk {bulk}, {pair[0]} and {pair[1]}")
    cuts = {tuple(sorted(device[0] for device in schematic[s_key])) for s_key in found}
    if len(cuts) > 1:
        raise MergeError(f"the schematic cuts {count} fingers of {model} l={length} w={width} on gate {gate} "
                         f"in more than one way: {sorted(cuts)}")
    free = [s_key for s_key in found if s_key not in used]
    if not free:
        raise MergeError(f"more groups of {count} fingers of {model} l={length} w={width} on gate {gate} "
                         f"than the schematic has")
    used.add(free[0])
    return schematic[free[0]]


# EXTRACTION
def merge(extracted, schematic):
    out, groups, places = [], defaultdict(list), {}
    for line in extracted.splitlines():
        words = line.split()
        if words and words[0][0].upper() == "X" and is_fet(words):
            params = dict(word.split("=", 1) for word in words[6:])
            drain, gate, source, bulk = words[1:5]
            key = group_key(words[5], number(params["l"]), round(number(params["w"]), 4),
                            gate, bulk, drain, source)
            if key not in places:
                places[key] = len(out)
                out.append(None)
            groups[key].append((drain, source, params))
        else:
            out.append(line)

    # Groups whose nets all carry names are placed first, so that none is left to a free match.
    schematic, used = partitions(schematic), set()
    free_nets = lambda key: sum(not named(net) for net in (key[3], key[4], *key[5]))
    for key, fingers in sorted(groups.items(), key=lambda item: free_nets(item[0])):
        model, length, width, gate, bulk, _ = key
        lines, start = [], 0
        for count, name, s_drain, s_source in match(key, len(fingers), schematic, used):
            chunk = fingers[start:start + count]
            start += count
            total = {name: sum(number(f[2][name]) for f in chunk) for name in ("w", "ad", "as", "pd", "ps")}
            drain, source = chunk[0][0], chunk[0][1]
            if source == s_drain or drain == s_source:
                drain, source = source, drain  # the schematic's drain, for probes of id
            lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} "
                         f"l={length:.6g} nf={count} ad={total['ad']:.6g} as={total['as']:.6g} "
                         f"pd={total['pd']:.6g} ps={total['ps']:.6g}")
        out[places[key]] = "\n".join(lines)
    return "\n".join(out) + "\n"


def main():
    extracted, schematic, target = sys.argv[1:4]
    try:
        text = merge(Path(extracted).read_text(), flatten(schematic, "cp"))
    except MergeError as error:
        sys.exit(f"cp_devices: {error}")
    Path(target).write_text(text)
    devices = sum(1 for line in text.splitlines() if is_fet(line.split()))
    print(f"cp_devices: {devices} transistors in {target}")


if __name__ == "__main__":
    main()
