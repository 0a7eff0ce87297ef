import sys

import klayout.db as db


def extent(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"{path}: the top cell is empty")
    return tops[0].name, box.width(), box.height()


def main(paths):
    if not paths:
        raise SystemExit("usage: cell_table.py GDS...")
    print(f"{'cell':<24} {'width um':>9} {'height um':>10} {'area um2':>10}")
    for path in paths:
        name, width, height = extent(path)
        print(f"{name:<24} {width:>9.2f} {height:>10.2f} {width * height:>10.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
