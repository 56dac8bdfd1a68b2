# ------------------------------------------------------------------------------------------------
# results_table.py: generates the README's table of results
# ------------------------------------------------------------------------------------------------
"""Generates the README's table of results, schematic beside extracted.

    python3 doc/results_table.py EXTRACTED_TABLE SCHEMATIC_LOGS

EXTRACTED_TABLE is build/signoff/trobi/spec/table.md of a `signoff run signoff/trobi.toml`, whose
core, start-up and bank are extracted; for the rows with no limit (datasheet_tables.WORSE), whose
table cell is the first output's figure, the worst output and its place are read from the
values.csv beside it. SCHEMATIC_LOGS is a folder of CORNER_BENCH.log files, each the
output of `signoff sim signoff/trobi.toml BENCH --corner CORNER --schematic`; the worst figure of each
row over the corners it is judged at is taken from their `row` lines. Prints a Markdown table.
"""

import glob
import os
import re
import sys
import tomllib

from datasheet_tables import WORSE, values

ROW_LINE = re.compile(r"row (\w+), ([\w ]+?)(?: on the \w+)?: (\S+) (\S+) \(([^)]*)\) at ([^;]*?)"
                      r"(?:; (\d+) values from (\S+) to (\S+))?(?:, \d+ outside)?$")


def rows(config):
    """Every [[spec]] row of the configuration and of the file it includes, in order."""
    with open(config, "rb") as f:
        top = tomllib.load(f)
    with open(top["include"], "rb") as f:
        locked = tomllib.load(f)
    return locked["spec"] + top.get("spec", []), [c["name"] for c in locked["corner"]]


def margin(row, value):
    """Distance of a value inside its nearest bound (negative outside); for a row with no bound,
    lower on the side WORSE names for it, and 0 where it names none."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    if not sides and row["name"] in WORSE:
        return value if WORSE[row["name"]] == "low" else -value
    return min(sides, default=0.0)


def schematic(folder, spec, corners):
    """{row name: (worst value, where)} over the logs of the corners each row is judged at."""
    worst, lost = {}, {}
    by_name = {r["name"]: r for r in spec}
    for path in sorted(glob.glob(os.path.join(folder, "*.log"))):
        corner = max((c for c in corners if os.path.basename(path).startswith(c + "_")),
                     key=len, default=None)
        with open(path, encoding="utf-8") as f:
            for line in f:
                missing = re.match(r"row (\w+), not measured: (\d+ of \d+) runs", line)
                if missing and missing[1] in by_name and corner in by_name[missing[1]].get(
                        "corners", corners):
                    lost.setdefault(missing[1], f"{missing[2]} runs gave no value at {corner}")
                m = ROW_LINE.match(line.strip())
                if not m or m[1] not in by_name:
                    continue
                row = by_name[m[1]]
                if corner not in row.get("corners", corners):
                    continue
                values = [float(m[3])] + ([float(m[8]), float(m[9])] if m[7] else [])
                value = min(values, key=lambda v: margin(row, v))
                where = m[6] if value == float(m[3]) else corner
                if m[1] not in worst or margin(row, value) < margin(row, worst[m[1]][0]):
                    worst[m[1]] = (value, where)
    return {name: (None, text) for name, text in lost.items()} | {
        name: w for name, w in worst.items() if name not in lost}


def extracted(table, spec):
    """{about text: (worst, where, status)} from a table.md of signoff, with the rows of WORSE
    taken from the values.csv beside it."""
    found = {}
    with open(table, encoding="utf-8") as f:
        for line in f:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                found[cells[0]] = (cells[2], cells[4], cells[7])
    path = os.path.join(os.path.dirname(table), "values.csv")
    records = values([path])
    for r in spec:
        if r["name"] not in WORSE or r["about"] not in found:
            continue
        if r["name"] not in records:
            sys.exit(f"{path}: no value of {r['name']}, which {table} lists")
        where, value = min(records[r["name"]], key=lambda m: margin(r, m[1]))
        found[r["about"]] = (f"{value:.5g}", where, found[r["about"]][2])
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    spec, corners = rows("signoff/trobi.toml")
    sch, ext = schematic(argv[1], spec, corners), extracted(argv[0], spec)
    limit = {r["name"]: ", ".join(f"{k} {r[k]:g}" for k in ("min", "max") if k in r) for r in spec}
    print("| Row | Limit | Unit | Schematic: worst, where | Extracted: worst, where | Status |")
    print("|---|---|---|---|---|---|")
    for r in spec:
        s = sch.get(r["name"])
        e = ext.get(r["about"])
        s_text = (f"{s[0]:.4g}, {s[1]}" if s[0] is not None else s[1]) if s else "not run"
        e_text = f"{e[0]}, {e[1]}" if e and e[0] else "not measured"
        status = e[2] if e else "not in the run"
        status += " (stretch)" if r.get("stretch") and "stretch" not in status else ""
        print(f"| {r['about']} | {limit[r['name']].replace('min', 'at least').replace('max', 'at most')}"
              f" | {r.get('unit', '')} | {s_text} | {e_text} | {status} |")


if __name__ == "__main__":
    main(sys.argv[1:])
