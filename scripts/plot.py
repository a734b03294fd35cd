#!/usr/bin/python3
# ---------------------------------------------------------------------------
# plot.py  Histograms of own tables against the kit's
# ---------------------------------------------------------------------------
import csv
import os
import sys

try:
    import matplotlib
except ImportError:
    sys.exit(f"plot.py: {sys.executable} cannot import matplotlib (Debian package python3-matplotlib, "
             "which serves /usr/bin/python3)")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER        = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
TIMING_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
BINS          = 60
# Entries where the kit's value is near zero (a negative or tiny delay at a
# slow input) give errors of over 1000% and would squeeze the rest into one
# bar, so the axis is held to this span and the entries outside it are counted
SPAN_PCT      = 100.0


# ---------------------------------------------------------------------------
# Reference CSV
# ---------------------------------------------------------------------------

def signed_errors(path):
    """{cell: [(own - kit) / |kit| in %]} of the delay and slew entries"""
    errors = {}
    with open(path, newline="") as stream:
        rows = csv.reader(stream)
        if next(rows, None) != HEADER:
            sys.exit(f"{path}:1: the header is not {','.join(HEADER)}")
        for number, row in enumerate(rows, start=2):
            if len(row) != len(HEADER):
                sys.exit(f"{path}:{number}: unparsed line, not {len(HEADER)} fields")
            cell, table = row[0], row[3]
            if table not in TIMING_TABLES:
                continue
            try:
                own, kit = float(row[5]), float(row[6])
            except ValueError:
                sys.exit(f"{path}:{number}: unparsed line, own_ps or kit_ps is no number")
            if kit == 0.0:
                sys.exit(f"{path}:{number}: kit_ps is zero, so the relative error is undefined")
            errors.setdefault(cell, []).append(100.0 * (own - kit) / abs(kit))
    if not errors:
        sys.exit(f"{path}: holds no delay or slew entry")
    return errors


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------

def draw(values, title, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    shown = [value for value in values if -SPAN_PCT <= value <= SPAN_PCT]
    outside = len(values) - len(shown)
    axes.hist(shown, bins=BINS, range=(-SPAN_PCT, SPAN_PCT), color="tab:blue", edgecolor="white", linewidth=0.4)
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.set_xlim(-SPAN_PCT, SPAN_PCT)
    axes.set_title(f"{title}\n{len(values)} delay and slew entries, {outside} outside ±{SPAN_PCT:.0f}% not drawn",
                   fontsize=10)
    axes.set_xlabel("(own_ps - kit_ps) / |kit_ps| (%)")
    axes.set_ylabel("entries")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: scripts/plot.py REFERENCE_CSV OUT_FOLDER")
    csv_path, out_folder = arguments
    name = os.path.basename(csv_path)
    corner = name[len("reference."):-len(".csv")] if name.startswith("reference.") and name.endswith(".csv") else name

    errors = signed_errors(csv_path)
    os.makedirs(out_folder, exist_ok=True)
    for cell, values in errors.items():
        draw(values, f"{cell} at {corner}", os.path.join(out_folder, f"{cell}.png"))
        print(f"wrote {os.path.join(out_folder, cell + '.png')}")
    every = [value for values in errors.values() for value in values]
    draw(every, f"library at {corner}", os.path.join(out_folder, "library.png"))
    print(f"wrote {os.path.join(out_folder, 'library.png')}")


if __name__ == "__main__":
    main(sys.argv[1:])
