"""Plot a drawn cell from its GDS, with a unit map next to it for cdac_half."""

import argparse
import io
import os
from collections import Counter, defaultdict

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, PathPatch, Rectangle
from matplotlib.path import Path
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# drawing order, bottom first
# The Metal4 plane of the array is drawn under Metal2 and Metal3, so that
# the tracks below it stay visible.
LAYERS = [
    ((31, 0), "NWell", "#efe7b8", 1.0, None),
    ((14, 0), "pSD", "#b07a3a", 0.0, "////"),
    ((1, 0), "Activ", "#43a047", 0.55, None),
    ((5, 0), "GatPoly", "#e53935", 0.7, None),
    ((6, 0), "Cont", "#212121", 1.0, None),
    ((8, 0), "Metal1", "#1e88e5", 0.4, None),
    ((50, 0), "Metal4", "#ddd5cf", 1.0, None),
    ((10, 0), "Metal2", "#8e24aa", 0.4, None),
    ((30, 0), "Metal3", "#6d4c41", 0.45, None),
    ((67, 0), "Metal5", "#ffb300", 0.35, None),
    ((36, 0), "MIM", "#c2185b", 0.85, None),
    ((126, 0), "TopMetal1", "#455a64", 0.25, None),
]
ROLES = {"cdac_half": {(50, 0): "Metal4 shield plane", (67, 0): "Metal5 bottom plates"}}

BIT_COLORS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd",
              "#8c564b", "#e377c2", "#bcbd22", "#17becf"]
GROUP_COLORS = {"G8": "#000075", "G4": "#469990", "G2": "#ffe119", "G1": "#dcbeff"}

# units are drawn at twice the MIM size, to keep the colours readable
UNIT_SIZE = 2.3


def layer_paths(layout, cell):
    """Merged polygons of each listed layer, as one path per layer in um."""
    paths = []
    for key, name, color, alpha, hatch in LAYERS:
        index = layout.find_layer(*key)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        vertices, codes = [], []
        for polygon in region.each():
            polygon = polygon.to_dtype(layout.dbu)
            rings = [list(polygon.each_point_hull())]
            rings += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
            for ring in rings:
                vertices += [(p.x, p.y) for p in ring] + [(ring[0].x, ring[0].y)]
                codes += [Path.MOVETO] + [Path.LINETO] * (len(ring) - 1) + [Path.CLOSEPOLY]
        paths.append((key, name, color, alpha, hatch, Path(vertices, codes)))
    return paths


def scale_length(width):
    steps = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500]
    return max([step for step in steps if step <= width / 4] or [steps[0]])


def frame(axis, box, margin):
    axis.set_xlim(box.left - margin, box.right + margin)
    axis.set_ylim(box.bottom - 3 * margin, box.top + 3 * margin)
    axis.set_aspect("equal")
    axis.set_axis_off()
    length = scale_length(box.width())
    y = box.top + 1.8 * margin
    axis.plot([box.left, box.left + length], [y, y], color="black", linewidth=2.5, solid_capstyle="butt")
    axis.text(box.left + length / 2, y + 0.4 * margin, f"{length:g} µm", ha="center", va="bottom", fontsize=8)


def draw_layers(axis, paths, cell_name):
    handles = []
    for key, name, color, alpha, hatch, path in paths:
        face = matplotlib.colors.to_rgba(color, alpha)
        patch = PathPatch(path, facecolor=face, edgecolor=color, linewidth=0.3, hatch=hatch)
        axis.add_patch(patch)
        label = ROLES.get(cell_name, {}).get(key, name)
        handles.append(Patch(facecolor=face, edgecolor=color, hatch=hatch, label=label))
    return handles


def read_units(path):
    units = []
    with open(path) as handle:
        for line in handle:
            x, y, net = line.split()
            units.append((float(x), float(y), net))
    return units


def unit_group(net):
    """Legend label and colour of a unit's net."""
    if net == "BD":
        return "dummy (BD)", "#000000"
    if net == "VSS":
        return "dummy ring (VSS)", "#c8c8c8"
    if net.startswith("X"):
        return "coupling (X3..X0)", "#800000"
    if net.startswith("TB"):
        role = "G" + str(8 >> (3 - int(net[2:]) % 4))
        return f"trim {role}", GROUP_COLORS[role]
    bit = int(net[1:])
    return f"C{bit} ({net})", BIT_COLORS[8 - bit]


def draw_units(axis, units, background):
    axis.add_patch(PathPatch(background, facecolor="#e6e6e6", edgecolor="#c0c0c0", linewidth=0.3))
    counts = Counter()
    colors = {}
    half = UNIT_SIZE / 2
    for x, y, net in units:
        label, color = unit_group(net)
        counts[label] += 1
        colors[label] = color
        axis.add_patch(Rectangle((x - half, y - half), UNIT_SIZE, UNIT_SIZE, facecolor=color,
                                 edgecolor="black", linewidth=0.2))

    # island labels, with the X of the nearest coupling group
    islands = defaultdict(list)
    couplings = defaultdict(list)
    for x, y, net in units:
        if net.startswith("TB"):
            islands[(15 - int(net[2:])) // 4].append((x, y))
        elif net.startswith("X"):
            couplings[net].append(x)
    for number, places in sorted(islands.items()):
        centre = sum(x for x, _ in places) / len(places)
        node = min(couplings, key=lambda net: abs(sum(couplings[net]) / len(couplings[net]) - centre))
        nets = f"TB{15 - 4 * number}..{12 - 4 * number}"
        axis.text(centre, background.get_extents().y0 - 1, f"{node}\n{nets}", ha="center", va="top", fontsize=6.5)

    order = [unit_group(f"B{bit}")[0] for bit in range(8, -1, -1)]
    order += ["dummy (BD)", "coupling (X3..X0)"] + [f"trim {role}" for role in GROUP_COLORS]
    order += ["dummy ring (VSS)"]
    return [Patch(facecolor=colors[label], edgecolor="black", linewidth=0.3, label=f"{label}, {counts[label]}")
            for label in order if label in counts]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "cdac_half.gds"))
    parser.add_argument("--cell", default="cdac_half")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "cdac_half.png"))
    parser.add_argument("--width", type=float, default=7.0, help="figure width in inches")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    box = cell.dbbox()
    paths = layer_paths(layout, cell)

    units_path = os.path.join(os.path.dirname(args.gds), f"{args.cell}_units.txt")
    panels = 2 if args.cell == "cdac_half" else 1
    if panels == 2 and not os.path.exists(units_path):
        raise SystemExit(f"{units_path} not found: run make build/layout/cdac_half.gds")
    if panels == 2:
        panel_width = args.width / 2
    else:
        panel_width = max(3.2, min(args.width, 4.5) * min(1.0, box.width() / box.height()))
    figure, axes = plt.subplots(1, panels, squeeze=False,
                                figsize=(panel_width * panels, panel_width * box.height() / box.width()))
    axes = axes[0]
    margin = 0.03 * max(box.width(), box.height())

    handles = draw_layers(axes[0], paths, args.cell)
    frame(axes[0], box, margin)
    axes[0].set_title(f"{args.cell}, drawn layers", fontsize=9)
    axes[0].legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.0), ncol=2,
                   fontsize=7, frameon=False, handlelength=1.5)

    if panels == 2:
        metal5 = next(path for key, *_, path in paths if key == (67, 0))
        handles = draw_units(axes[1], read_units(units_path), metal5)
        frame(axes[1], box, margin)
        axes[1].set_title(f"{args.cell}, MIM units by net", fontsize=9)
        axes[1].legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.0), ncol=2,
                       fontsize=7, frameon=False, handlelength=1.5, title="net group, units", title_fontsize=7)

    # indexed colour keeps the PNG small
    # The octree palette is used because median cut merges the colours of
    # the small bits, which have only a few units each.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=150, bbox_inches="tight", pad_inches=0.05)
    indexed = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)

    # the octree averages white with the pale fills, so snap near-white back
    palette = indexed.getpalette()
    for start in range(0, len(palette), 3):
        if min(palette[start:start + 3]) >= 248:
            palette[start:start + 3] = [255, 255, 255]
    indexed.putpalette(palette)
    indexed.save(args.out, optimize=True)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
