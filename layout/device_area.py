#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# A poly resistor counts its length at the pitch of its 0.35 um body and the spacing beside it.
POLY_PITCH_UM = 1.41


def read_cells(folder):
    cells = {}
    defaults = {}
    name = None
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            line = line.split(" $ ")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = []
                defaults[name] = parameters(words)
            elif words[0] == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                cells[name].append(words)
    return cells, defaults


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    return values


def number(text, scope=None):
    braced = re.fullmatch(r"\{(\w+)\}", text)
    if braced and scope and braced.group(1) in scope:
        text = scope[braced.group(1)]
    return float(text) if re.fullmatch(r"[-+0-9.eE]+", text) else 1.0


def device_area(model, values, scope):
    width = number(values.get("w", "0"), scope)
    length = number(values.get("l", "0"), scope)
    if "fet" in model or "cap_mim" in model:
        return width * length
    if "res_" in model:
        return length * POLY_PITCH_UM

    # A bipolar device has a fixed emitter, named in its model as W and L with p for the point.
    emitter = re.search(r"_W(\d+p\d+)L(\d+p\d+)$", model)
    if "pnp" in model and emitter:
        return float(emitter.group(1).replace("p", ".")) * float(emitter.group(2).replace("p", "."))
    raise ValueError(f"no area rule for {model}")


# A cell's parameters, such as the units count that its kit devices carry as m, come from the instance or
# else from the cell's defaults.
def cell_area(cells, defaults, name, scope):
    total = 0.0
    for words in cells[name]:
        model = [word for word in words[1:] if "=" not in word][-1]
        values = parameters(words)
        count = number(values.get("m", "1"), scope)
        if model in cells:
            inner = dict(defaults[model])
            inner.update({key: value for key, value in values.items() if key in inner})
            total += count * cell_area(cells, defaults, model, inner)
        else:
            total += count * device_area(model, values, scope)
    return total


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "spice"
    cells, defaults = read_cells(folder)
    for name in ["hunshape"] + sorted(set(cells) - {"hunshape"}):
        print(f"{name}_device_area_um2 = {cell_area(cells, defaults, name, defaults[name]):.0f}")


if __name__ == "__main__":
    main()
