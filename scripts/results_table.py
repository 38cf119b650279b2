"""GUSMIR's results table from the sign-off reports, for the README and the datasheet."""
import argparse
import csv
import datetime
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TableError(f"{path}: not read ({e})")


def includes(cfg):
    inc = cfg.get("include", [])
    return [inc] if isinstance(inc, str) else list(inc)


def configurations(root):
    """signoff/*.toml that no other configuration includes, each with its includes merged."""
    files = sorted((root / "signoff").glob("*.toml"))
    if not files:
        raise TableError("no signoff/*.toml")
    raw = {f: load_toml(f) for f in files}
    included = {(root / p).resolve() for cfg in raw.values() for p in includes(cfg)}
    out = []
    for f, cfg in raw.items():
        if f.resolve() in included:
            continue
        merged = {"spec": [], "corner": [], "bench": []}
        # The included (locked) rows first, then the configuration's own.
        for part in [load_toml(root / p) for p in includes(cfg)] + [cfg]:
            for key in merged:
                merged[key] += part.get(key, [])
        out.append((cfg.get("name", f.stem), f, merged))
    return out


def number(v):
    return f"{v:.5g}"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{number(lo)} to {number(hi)}"
    if hi is not None:
        return f"at most {number(hi)}"
    if lo is not None:
        return f"at least {number(lo)}"
    raise TableError(f"row {row['name']}: no min or max in its configuration")


def worst(row, values):
    """The value that lies nearest its limit (or furthest beyond it), with its condition."""
    lo, hi = row.get("min"), row.get("max")

    def margin(v):
        m = []
        if lo is not None:
            m.append(v - lo)
        if hi is not None:
            m.append(hi - v)
        return min(m)

    return min(values, key=lambda vc: margin(vc[0]))


def read_values(path):
    """{row: {corner: [(value, condition), ...]}} and {row: unit} from spec/values.csv."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    rows, units = {}, {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "unit"}
        if not rd.fieldnames or not need <= set(rd.fieldnames):
            raise TableError(f"{path}: no columns {', '.join(sorted(need))}")
        for r in rd:
            corner, _, cond = r["where"].partition(" ")
            try:
                v = float(r["value"])
            except ValueError:
                raise TableError(f"{path}: row {r['row']} at {r['where']}: value {r['value']!r}")
            rows.setdefault(r["row"], {}).setdefault(corner, []).append((v, cond))
            units[r["row"]] = r["unit"]
    return rows, units


def over_text(row, per_corner, once):
    """What the values of one row were taken over: samples, cases, fixed conditions."""
    if once:
        return "once, no device corner"
    parts = []
    counts = {len(v) for v in per_corner.values()}
    conds = [c for v in per_corner.values() for _, c in v if c]
    if any(c.startswith("sample ") for c in conds):
        n = max(counts)
        parts.append(f"worst of {n} samples")
    keys = {}
    for c in conds:
        for kv in c.split():
            if "=" in kv:
                k, _, v = kv.partition("=")
                keys.setdefault(k, set()).add(v)
    fixed = []
    for k, vs in keys.items():
        vs = sorted(vs, key=lambda s: (len(s), s))
        if len(vs) == 1:
            fixed.append(f"{k}={vs[0]}")
        else:
            parts.append(f"worst over {k}={','.join(vs)}")
    if fixed:
        parts.append("at " + ", ".join(fixed))
    return "; ".join(parts)


def verdicts(report, name):
    """{row: verdict text} from the spec check's items and its notes on stretch rows."""
    spec = report["checks"]["spec"]
    out = {}
    for it in spec["items"]:
        st = it.get("status")
        text = {"pass": "met", "fail": "missed"}.get(st, st)
        if st == "fail" and it.get("pending"):
            text = "missed, on signoff/pending"
        out[it["name"]] = text
    for note in spec.get("notes", []):
        if note.startswith("stretch row "):
            head = note[len("stretch row "):].split(":", 1)[0]
            row, _, state = head.partition(", ")
            out[row] = f"{state} (stretch)"
    return out


def check_line(report):
    """The configuration's checks in one line: judged ones with their status, then the n/a ones."""
    judged, na = [], []
    for k, v in report["checks"].items():
        st = v.get("status")
        if st == "n/a":
            na.append(k)
            continue
        n = len(v.get("items", []))
        extra = f" ({n} caught)" if k == "faults" and st == "pass" else ""
        judged.append(f"{k} {st}{extra}")
    line = "checks " + ", ".join(judged)
    if na:
        line += "; not applicable: " + ", ".join(na)
    if report.get("not_run"):
        line += "; not run: " + ", ".join(map(str, report["not_run"]))
    return line


def config_section(name, cfg_path, cfg, out_dir, root):
    rep_path = out_dir / name / "report.json"
    if not rep_path.is_file():
        raise TableError(f"{rep_path}: no report (signoff run {cfg_path.relative_to(root)} writes it)")
    try:
        report = json.loads(rep_path.read_text())
    except json.JSONDecodeError as e:
        raise TableError(f"{rep_path}: not JSON ({e})")
    for key in ("verdict", "checks", "inputs"):
        if key not in report:
            raise TableError(f"{rep_path}: no '{key}' section")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise TableError(f"{rep_path}: no spec check with items")
    values, units = read_values(out_dir / name / "spec" / "values.csv")
    status = verdicts(report, name)

    corners = [c["name"] for c in cfg["corner"]]
    if not corners:
        raise TableError(f"{cfg_path}: no [[corner]]")
    benches = {b["name"]: b for b in cfg["bench"]}
    rows = cfg["spec"]
    names = {r["name"] for r in rows}
    extra = sorted(set(values) - names)
    if extra:
        raise TableError(f"{name}: values.csv has rows that {cfg_path.name} has not: "
                         f"{', '.join(extra)} (a report of another tree?)")

    lines = [f"## {name}", "",
             f"From build/signoff/{name}/report.json and spec/values.csv, "
             f"configuration {cfg_path.relative_to(root)}. Each corner's value is the worst over "
             f"its samples or cases where it has several, with the one that gave it.", "",
             "| Row | Limit | " + " | ".join(corners) + " | Unit | Over | Netlist | Verdict |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    about = []
    netlists = read_netlists(out_dir / name / "spec" / "values.csv")
    for row in rows:
        rn = row["name"]
        if rn not in values:
            raise TableError(f"{name}: row {rn} has no value in values.csv")
        if rn not in status:
            raise TableError(f"{name}: row {rn} has no verdict in report.json")
        bench = benches.get(row.get("figure", "").split(".", 1)[0], {})
        once = "no_corners" in bench
        want = row.get("corners", corners)
        cells = []
        for c in corners:
            vals = values[rn].get(c)
            if c in want and not once and not vals:
                raise TableError(f"{name}: row {rn} has no value at {c} in values.csv")
            if once and c == corners[0] and not vals:
                vals = next(iter(values[rn].values()), None)
            if not vals or (once and c != corners[0]):
                cells.append("-")
                continue
            v, cond = worst(row, vals)
            cells.append(number(v) + (f" ({cond})" if len(vals) > 1 and cond else ""))
        unit = row.get("unit", units.get(rn, "")) or units.get(rn, "")
        over = over_text(row, values[rn], once)
        if not once and set(want) != set(corners):
            over = "; ".join(x for x in (", ".join(want) + " only", over) if x)
        lines.append(f"| {rn} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {unit} | {over} | {', '.join(sorted(netlists.get(rn, [])))} | {status[rn]} |")
        about.append(f"- {rn}: {row.get('about', '(no description)')}"
                     + (f" (ran once: {bench['no_corners']})" if once else ""))
    other = [it for it in report["checks"]["spec"]["items"] if it["name"] not in names]
    verdict = f"SIGNOFF {report['verdict']}"
    lines += ["", f"Verdict: **{verdict}**; {check_line(report)}."
              + "".join(f" {it['name']}: {it['status']} ({it.get('text', '')})." for it in other), ""]
    lines += ["Rows:", ""] + about
    notes = report["checks"]["spec"].get("notes", [])
    if notes:
        lines += ["", "Notes of the spec check (report.json):", ""] + [f"- {n}" for n in notes]
    return lines, rep_path, report


def read_netlists(path):
    out = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            if r.get("netlist"):
                out.setdefault(r["row"], set()).add(r["netlist"])
    return out


def git(root, *args):
    return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                          check=True).stdout.strip()


def inputs_line(reports, root):
    """Whether the sources that the reports hashed are this tree's (build outputs are not compared)."""
    seen, differ, gone = {}, [], []
    for rep in reports:
        for p, h in rep["inputs"].items():
            if not p.startswith("build/"):
                seen[p] = h
    for p, h in sorted(seen.items()):
        f = root / p
        if not f.is_file():
            gone.append(p)
        elif hashlib.sha256(f.read_bytes()).hexdigest() != h:
            differ.append(p)
    if not differ and not gone:
        return f"all {len(seen)} source files that the reports hashed are as in this tree"
    bad = differ + [f"{p} (gone)" for p in gone]
    return (f"{len(bad)} of the {len(seen)} source files that the reports hashed differ from this "
            f"tree: {', '.join(bad)}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--signoff", default="build/signoff", help="the folder of the reports")
    ap.add_argument("--out", default="doc/results.md")
    a = ap.parse_args(argv)
    root = Path.cwd()
    out_dir = Path(a.signoff)
    try:
        if not (root / "signoff").is_dir():
            raise TableError("run from the project's root (no signoff/ here)")
        try:
            commit = git(root, "rev-parse", "--short", "HEAD")
            dirty = git(root, "status", "--porcelain", "--untracked-files=no", "--", ".",
                        f":!{a.out}")
        except (OSError, subprocess.CalledProcessError):
            raise TableError("no git commit to name (run from the project's worktree)")
        body, reports, stamps = [], [], []
        for name, path, cfg in configurations(root):
            lines, rep_path, report = config_section(name, path, cfg, out_dir, root)
            body += lines + [""]
            reports.append(report)
            stamps.append(rep_path.stat().st_mtime)
        utc = datetime.timezone.utc
        first, last = (datetime.datetime.fromtimestamp(t, utc) for t in (min(stamps), max(stamps)))
        run = (f"{first:%Y-%m-%d %H:%M} to {last:%H:%M} UTC" if first.date() == last.date()
               else f"{first:%Y-%m-%d %H:%M} to {last:%Y-%m-%d %H:%M} UTC")
        head = (f"Generated by `make table` (scripts/results_table.py) at commit {commit}"
                f"{' with uncommitted changes' if dirty else ''}, from the sign-off reports in "
                f"{a.signoff} of the run dated {run}; {inputs_line(reports, root)}. "
                f"Edit the generator, not this file.")
        verdicts_line = ", ".join(f"{n} SIGNOFF {r['verdict']}"
                                  for (n, _, _), r in zip(configurations(root), reports))
        text = [head, "", "# Results", "", f"Verdicts: {verdicts_line}.", ""] + body
    except TableError as e:
        print(f"results_table: {e}", file=sys.stderr)
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(text).rstrip("\n") + "\n")
    print(f"configurations = {len(reports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
