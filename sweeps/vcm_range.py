#!/usr/bin/env python3
# ==============================================================================
# vcm_range.py    Channel rows against the analog ground level
# ==============================================================================

import subprocess
import sys
from pathlib import Path

from ciegm.sweep import listing
from sweeps.crossings import CrossingError, load_toml, read_table, view_sentence

ROOT = Path(__file__).resolve().parents[1]

CHANNEL  = "signoff/ciegm.toml"
LIMITS   = "signoff/ciegm.limits.toml"
NOMINAL  = "0.50"
OUT      = "build/vcm"
DOCUMENT = "doc/vcm_range.md"
CORES    = 4

# Both ends of the stated window run every bench with each row's own
# temperatures: the offset benches with their 30 samples at tt, the rest
# without samples at tt and at slow and fast. Rows held to tt are read from
# the tt runs only. The steps beyond the ends run the short benches at slow
# and fast, to show where the window ends. The mismatch row of THD stays with
# `signoff run` at the nominal level.
OFFSET_BENCH = ["ota_offset", "ota_f0_offset"]
EVERY_BENCH  = ["ota_dc", "ota_loop", "channel_ac", "channel_tran", "channel_thd",
                "channel_noise", "model"]
CORNER_BENCH = ["ota_dc", "ota_loop", "channel_ac", "channel_thd", "channel_noise", "model"]
SHORT_BENCH  = ["ota_dc", "channel_ac", "channel_thd"]
ENDS         = ["0.45", "0.55"]
STEPS        = ["0.40", "0.65"]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def all_rows():
    """The locked rows and the channel's own, which sit beside them in its configuration."""
    return {"spec": load_toml(ROOT / LIMITS).get("spec", []) + load_toml(ROOT / CHANNEL).get("spec", [])}


def skipped_sentence(channel):
    run = set(EVERY_BENCH + OFFSET_BENCH)
    skipped = [bench["name"] for bench in channel.get("bench", []) if bench["name"] not in run]
    if not skipped:
        return "Every bench of the channel was run at both ends."
    if len(skipped) == 1:
        return f"The bench {skipped[0]} was not run here, and its rows are not judged."
    return f"The benches {listing(skipped)} were not run here, and their rows are not judged."


def sets_vcm(row):
    return "vcm" in row.get("at", {})


def rows_of(limits, benches, every_corner, sampled=False, corner="tt"):
    """Rows whose bench is run. Rows that step VCM themselves are left out, so
    are rows with samples unless sampled. With every_corner the rows held to
    named corners are left out, and otherwise those held to other corners than
    the one run."""
    prefixes = tuple(f"{bench}." for bench in benches)
    rows = [row for row in limits.get("spec", [])
            if row.get("figure", "").startswith(prefixes) and not sets_vcm(row)
            and bool(row.get("samples")) == sampled]
    if every_corner:
        return [row for row in rows if "corners" not in row]
    return [row for row in rows if corner in row.get("corners", [corner])]


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "min" in row:
        return f"at least {row['min']} {unit}"
    return f"at most {row['max']} {unit}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def runs():
    """Name, level, benches, row selection and command of every run, in order."""
    plans = []
    for level in ENDS:
        plans.append((f"{level}/offset", level, OFFSET_BENCH, False, True, ["--corner", "tt"]))
        plans.append((f"{level}/tt", level, EVERY_BENCH, False, False, ["--corner", "tt", "--samples", "0"]))
        plans.append((f"{level}/corners", level, CORNER_BENCH, True, False,
                      ["--corner", "slow,fast", "--samples", "0"]))
    for level in STEPS:
        plans.append((f"{level}/corners", level, SHORT_BENCH, True, False,
                      ["--corner", "slow,fast", "--at", "temp=0,70", "--samples", "0"]))
    return [(name, level, benches, every_corner, sampled,
             ["signoff", "sim", CHANNEL, *benches, *options, "--at", f"vcm={level}",
              "--out", f"{OUT}/{name}", "-j", str(CORES)])
            for name, level, benches, every_corner, sampled, options in plans]


def run(name, benches, every_corner, sampled, command, limits):
    (ROOT / OUT / name).parent.mkdir(parents=True, exist_ok=True)
    with open(ROOT / f"{OUT}/{name}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    table = read_table(ROOT / OUT / name / "spec" / "table.md", limits)
    expected = rows_of(limits, benches, every_corner, sampled)
    missing = [row["name"] for row in expected if row["name"] not in table]
    if missing:
        raise CrossingError(f"{name}: no result for {', '.join(missing)}")
    return {row["name"]: table[row["name"]] for row in expected}


def held(table, rows):
    """Every binding row of this run met; a run reads only its own rows, which
    run() has checked are all there."""
    return all(table[row["name"]]["status"] == "met" for row in rows
               if row["name"] in table and not row.get("stretch", False))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def section(title, names, rows, results):
    lines = [f"## {title}", "",
             "| Row | Limit | " + " | ".join(f"VCM {name.replace('/', ', ')}" for name in names) + " |",
             "|---|---|" + "---|" * len(names)]
    for row in rows:
        cells = []
        for name in names:
            entry = results[name].get(row["name"])
            if entry is None:
                cells.append("not run here")
            elif entry["worst"] is None:
                cells.append(f"not measured, {entry['status']}")
            else:
                cells.append(f"{entry['worst']:g} {row.get('unit', '')} ({entry['where']}), {entry['status']}")
        stretch = " (stretch)" if row.get("stretch", False) else ""
        lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines + [""]


def main():
    limits = all_rows()
    channel = load_toml(ROOT / CHANNEL)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    results, commands = {}, []
    for name, level, benches, every_corner, sampled, command in runs():
        results[name] = run(name, benches, every_corner, sampled, command, limits)
        commands.append(" ".join(command))

    ends = [name for name, level, *_ in runs() if level in ENDS]
    steps = [name for name, level, *_ in runs() if level in STEPS]
    every = rows_of(limits, OFFSET_BENCH, False, sampled=True) + rows_of(limits, EVERY_BENCH, False)
    window = [level for level in ENDS
              if all(held(results[name], every) for name in ends if name.startswith(f"{level}/"))]
    stepped = [name.split("/")[0] for name in steps
               if held(results[name], rows_of(limits, SHORT_BENCH, True))]

    lines = [
        "# Channel rows against VCM",
        "",
        "Generated by sweeps/vcm_range.py (`make vcm`), outside CI, with the commands listed at the "
        f"end. {view_sentence(channel)} Every row read here runs at the nominal trim code. {skipped_sentence(channel)} "
        "Worst value, where it fell and signoff's status are taken from each run's table.md. "
        f"The nominal level of {NOMINAL} V is that of every bench, which `signoff run "
        "signoff/ciegm.toml` judges, together with the own row thd_vcm_margin at 0.45 and 0.55 V.",
        "",
    ]
    lines += section("Ends of the window, every bench", ends, every, results)
    lines += [(f"Every binding row is met at VCM = {', '.join(window)} V." if window
               else "A binding row is missed at each end.") + " Stretch rows are printed and do not close the window.", ""]
    lines += section("Steps beyond the window, slow and fast at 0 and 70 C", steps,
                     rows_of(limits, SHORT_BENCH, every_corner=True), results)
    lines += [f"Every row of these benches that binds at every corner is met at VCM = {', '.join(stepped)} V."
              if stepped else "At each of these levels a row of these benches that binds at every corner is missed.",
              "",
              "Commands:", ""] + [f"    {command}" for command in commands] + [""]
    (ROOT / DOCUMENT).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if len(window) == len(ENDS) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"vcm_range: {error}", file=sys.stderr)
        sys.exit(1)
