"""Pin table of GUSMIR's two macros from their LEFs, for the chip team that places them side by side."""
import argparse
import subprocess
import sys
from pathlib import Path

# The nets between the macros: the analog macro's pin, the controller's pin, and which drives.
NETS = (
    ("PRE", "pre", "controller"),
    ("RST", "rst_int", "controller"),
    ("RSTB", "rst_int_b", "controller"),
    ("HI", "hi", "controller"),
    ("HIB", "hi_b", "controller"),
    ("CMP", "cmp", "analog macro"),
)
# The analog macro is placed west of the controller: these are the edges that face.
FACING = {"gusmir_channel": "east", "gusmir_ctrl": "west"}
EDGE_TOL = 0.005  # um: a shape within this of the boundary touches it


class LefError(Exception):
    pass


def tokens(text):
    """LEF tokens, with comments dropped; a ';' is its own token."""
    out = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        out.extend(line.replace(";", " ; ").split())
    return out


def statement(tok, i):
    """The tokens of one statement from tok[i] to its ';', and the index after it."""
    j = i
    while j < len(tok) and tok[j] != ";":
        j += 1
    return tok[i:j], j + 1


def skip_block(tok, i, name):
    """Skip to the END that closes a block (END name, or a bare END when name is None)."""
    while i < len(tok):
        if tok[i] == "END" and (name is None or (i + 1 < len(tok) and tok[i + 1] == name)):
            return i + (1 if name is None else 2)
        i += 1
    raise LefError(f"no END {name or ''} in the LEF".rstrip())


def parse_port(tok, i, pin):
    """Shapes of one PORT ... END: a list of (layer, (x1, y1, x2, y2))."""
    shapes, layer = [], None
    while i < len(tok):
        t = tok[i]
        if t == "END":
            return shapes, i + 1
        st, i = statement(tok, i)
        if st[0] == "LAYER":
            layer = st[1]
        elif st[0] in ("RECT", "POLYGON"):
            nums = [float(x) for x in st[1:] if x not in ("MASK",) and not x.isalpha()]
            if st[1] == "MASK":
                nums = nums[1:]
            xs, ys = nums[0::2], nums[1::2]
            if layer is None or not xs:
                raise LefError(f"pin {pin}: a shape with no layer or no points")
            shapes.append((layer, (min(xs), min(ys), max(xs), max(ys))))
    raise LefError(f"pin {pin}: PORT with no END")


def parse_pin(tok, i, name):
    pin = {"name": name, "direction": "", "use": "", "shapes": []}
    while i < len(tok):
        t = tok[i]
        if t == "END" and i + 1 < len(tok) and tok[i + 1] == name:
            return pin, i + 2
        if t == "PORT":
            shapes, i = parse_port(tok, i + 1, name)
            pin["shapes"].extend(shapes)
            continue
        st, i = statement(tok, i)
        if st[0] == "DIRECTION":
            pin["direction"] = " ".join(st[1:])
        elif st[0] == "USE":
            pin["use"] = st[1]
    raise LefError(f"pin {name}: no END {name}")


def parse_macro(tok, i, name):
    m = {"name": name, "class": "", "size": None, "origin": (0.0, 0.0), "pins": {}, "order": []}
    while i < len(tok):
        t = tok[i]
        if t == "END" and i + 1 < len(tok) and tok[i + 1] == name:
            return m, i + 2
        if t == "PIN":
            pin, i = parse_pin(tok, i + 2, tok[i + 1])
            m["pins"][pin["name"]] = pin
            m["order"].append(pin["name"])
            continue
        if t == "OBS":
            i = skip_block(tok, i + 1, None)
            continue
        st, i = statement(tok, i)
        if st[0] == "CLASS":
            m["class"] = " ".join(st[1:])
        elif st[0] == "SIZE":
            m["size"] = (float(st[1]), float(st[3]))
        elif st[0] == "ORIGIN":
            m["origin"] = (float(st[1]), float(st[2]))
    raise LefError(f"macro {name}: no END {name}")


def read_macro(path, name):
    p = Path(path)
    if not p.is_file():
        hint = {"gusmir_channel": "make macro", "gusmir_ctrl": "make controller"}.get(name)
        raise LefError(f"{path}: no such LEF" + (f" ({hint} writes it)" if hint else ""))
    tok = tokens(p.read_text())
    i = 0
    while i < len(tok):
        if tok[i] == "MACRO" and i + 1 < len(tok):
            if tok[i + 1] == name:
                m, _ = parse_macro(tok, i + 2, name)
                if m["size"] is None:
                    raise LefError(f"{path}: macro {name} has no SIZE")
                # From here on, coordinates are from the macro's lower-left corner.
                ox, oy = m["origin"]
                for pin in m["pins"].values():
                    pin["shapes"] = [(lay, (b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy))
                                     for lay, b in pin["shapes"]]
                return m
            i = skip_block(tok, i + 2, tok[i + 1])
            continue
        i += 1
    raise LefError(f"{path}: no MACRO {name}")


def sides(m, box):
    """The macro's edges that a shape touches (its boundary is 0 to SIZE)."""
    x0, y0 = 0.0, 0.0
    x1, y1 = m["size"]
    out = []
    if abs(box[3] - y1) <= EDGE_TOL:
        out.append("north")
    if abs(box[2] - x1) <= EDGE_TOL:
        out.append("east")
    if abs(box[1] - y0) <= EDGE_TOL:
        out.append("south")
    if abs(box[0] - x0) <= EDGE_TOL:
        out.append("west")
    return out


def ends(m, pin):
    """Per edge that the pin reaches (or 'inside'): its layers and the bounding box of its shapes there."""
    per = {}
    for layer, box in pin["shapes"]:
        for s in sides(m, box) or ["inside"]:
            layers, b = per.get(s, ([], None))
            if layer not in layers:
                layers.append(layer)
            b = box if b is None else (min(b[0], box[0]), min(b[1], box[1]),
                                       max(b[2], box[2]), max(b[3], box[3]))
            per[s] = (layers, b)
    order = ["west", "north", "east", "south", "inside"]
    return [(s, *per[s]) for s in order if s in per]


def um(v):
    return f"{v:.3f}".rstrip("0").rstrip(".")


def where(box):
    return f"({um((box[0] + box[2]) / 2)}, {um((box[1] + box[3]) / 2)})"


def size(box):
    return f"{um(box[2] - box[0])} x {um(box[3] - box[1])}"


def sort_key(m, name):
    """Pins by edge (west, north, east, south) and along it: north to south, west to east."""
    e = ends(m, m["pins"][name])
    if not e:
        return (9, 0.0, name)
    s, _, b = e[0]
    rank = ["west", "north", "east", "south", "inside"].index(s)
    along = -(b[1] + b[3]) if s in ("west", "east") else (b[0] + b[2])
    return (rank, along, name)


def macro_table(m, path):
    w, h = m["size"]
    lines = [f"## {m['name']}", "",
             f"From {path}: CLASS {m['class'] or '(none)'}, {um(w)} x {um(h)} um, "
             f"{len(m['pins'])} pins. Positions are the centre of the pin's shapes on that edge, "
             f"in um from the macro's lower-left corner.", "",
             "| Pin | Direction | Use | Layer | Side | Position (um) | Size (um) |",
             "|---|---|---|---|---|---|---|"]
    for name in sorted(m["order"], key=lambda n: sort_key(m, n)):
        pin = m["pins"][name]
        e = ends(m, pin)
        if not e:
            raise LefError(f"{path}: pin {name} has no shapes")
        for k, (s, layers, b) in enumerate(e):
            first = k == 0
            lines.append(f"| {name if first else ''} | {pin['direction'] if first else ''} | "
                         f"{pin['use'] if first else ''} | {', '.join(layers)} | {s} | "
                         f"{where(b)} | {size(b)} |")
    return lines


def net_end(m, pin_name, path):
    pin = m["pins"].get(pin_name)
    if pin is None:
        raise LefError(f"{path}: macro {m['name']} has no pin {pin_name}")
    e = ends(m, pin)
    if not e:
        raise LefError(f"{path}: pin {pin_name} has no shapes")
    face = FACING[m["name"]]
    pick = next((x for x in e if x[0] == face), e[0])
    return pick, face


def nets_table(ch, ch_path, ct, ct_path):
    lines = ["## Nets between the macros", "",
             "The analog macro sits west of the controller: its east edge faces the controller's "
             "west edge. The controller's outputs reach the analog macro through buffers. "
             "Positions in um from each macro's lower-left corner.", "",
             "| Net | Driven by | gusmir_channel pin | Layer | Side | Position (um) "
             "| gusmir_ctrl pin | Layer | Side | Position (um) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    off = []
    for net, ctrl_pin, driver in NETS:
        (cs, cl, cb), cface = net_end(ch, net, ch_path)
        (ts, tl, tb), tface = net_end(ct, ctrl_pin, ct_path)
        if cs != cface or ts != tface:
            off.append(net)
        lines.append(f"| {net} | {driver} | {net} | {', '.join(cl)} | {cs} | {where(cb)} | "
                     f"{ctrl_pin} | {', '.join(tl)} | {ts} | {where(tb)} |")
    lines.append("")
    if off:
        lines.append(f"Not on the facing edges: {', '.join(off)}.")
    else:
        lines.append("Every end is on the facing edge (gusmir_channel east, gusmir_ctrl west).")
    return lines, off


def commit():
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise LefError("no git commit to name (run from the project's worktree)")
    return h + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", default="build/macro/gusmir_channel.lef")
    ap.add_argument("--ctrl", default="build/macro/gusmir_ctrl.lef")
    ap.add_argument("--out", default="doc/pins.md")
    a = ap.parse_args(argv)
    try:
        ch = read_macro(a.channel, "gusmir_channel")
        ct = read_macro(a.ctrl, "gusmir_ctrl")
        nets, off = nets_table(ch, a.channel, ct, a.ctrl)
        text = [f"Generated by `make pins` (scripts/pin_table.py) at commit {commit()}, from "
                f"{a.channel} and {a.ctrl}; edit the generator, not this file.", "",
                "# Pins of the GUSMIR macros", ""]
        text += nets + [""] + macro_table(ch, a.channel) + [""] + macro_table(ct, a.ctrl)
    except (LefError, ValueError, IndexError) as e:
        print(f"pin_table: {e}", file=sys.stderr)
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(text) + "\n")
    print(f"pins_written = {len(ch['pins']) + len(ct['pins'])}")
    print(f"nets_off_facing_edge = {len(off)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
