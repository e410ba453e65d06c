#!/usr/bin/env python3
"""Run one of the project's decks in plain ngspice on the kit's own ngspice library.

    python3 tools/kitlib_run.py BENCH SECTION VDD TEMP OUTDIR --cells FILE [--post SCRIPT]

signoff simulates with the kit's combined models; the kit also ships
libs.tech/ngspice/sky130.lib.spice, whose slow section has been seen to time the macro
differently (review S9). This writes OUTDIR/run.sp: the library's SECTION, the supply and
temperature, FILE (a sign-off run's netlist of the same bench, spec/BENCH/CORNER/cells.spice:
the slice and the kit's standard cells extracted from their layouts, the listed leaves'
schematics), the leaf netlists from build/xschem, then the deck benches/BENCH.sp with its
relative includes made absolute (and links to spice/ and build/ for the includes nested in
them); runs ngspice in OUTDIR; then runs the post script on OUTDIR, if any. ngspice keeps a
subcircuit's first definition, so FILE's cells stand. A failed simulation or post script is
exit 1. It is a crossing run outside the sign-off (make crossings), not a sign-off check.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("tt", "ss", "ff", "sf", "fs")


def deck_text(bench, section, vdd, temp, pdk_root, cells):
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise SystemExit(f"kitlib_run: no deck benches/{bench}.sp")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"kitlib_run: the kit has no {lib}")
    cells = Path(cells).resolve()
    if not cells.is_file() or not re.search(r"^\.subckt\s", cells.read_text(errors="replace"), re.M | re.I):
        raise SystemExit(f"kitlib_run: {cells} is no netlist of a sign-off run (no .subckt in it)")
    leaves = sorted((ROOT / "build" / "xschem").glob("umars_*.spice"))
    if not leaves:
        raise SystemExit("kitlib_run: no leaf netlists in build/xschem: run make first")
    lines = deck.read_text().splitlines()
    title, body = lines[0], lines[1:]
    out = [title + f" (kit ngspice library, section {section}, {vdd} V, {temp} C)",
           f".lib {lib} {section}", f".temp {temp}", f".param vdd={vdd}",
           ".option klu method=gear reltol=1e-3", f".include {cells}"]
    out += [f".include {leaf}" for leaf in leaves]
    for line in body:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            path = ROOT / match.group(1)
            if not path.is_file():
                raise SystemExit(f"kitlib_run: the deck includes {match.group(1)}, which is not built")
            line = f".include {path}"
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="kitlib_run.py")
    parser.add_argument("bench")
    parser.add_argument("section", choices=SECTIONS)
    parser.add_argument("vdd", type=float)
    parser.add_argument("temp", type=float)
    parser.add_argument("outdir")
    parser.add_argument("--cells", required=True,
                        help="a sign-off run's netlist of the bench, e.g. build/crossings/signoff/spec/read/ss_cold/cells.spice")
    parser.add_argument("--post", help="post script under benches/, e.g. read_post.py")
    args = parser.parse_args(argv)
    if not 1.0 <= args.vdd <= 2.2:
        raise SystemExit(f"kitlib_run: {args.vdd} V is outside the 1.8 V devices' range")
    if not -55 <= args.temp <= 150:
        raise SystemExit(f"kitlib_run: {args.temp} C is outside any corner")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(deck_text(args.bench, args.section, args.vdd, args.temp, pdk_root, args.cells))
    # nested includes (umars_top.spice includes build/spice/...) are relative to the root:
    # the run folder gets links to the two folders they name
    for name in ("spice", "build"):
        link = out / name
        if not link.exists():
            link.symlink_to(ROOT / name, target_is_directory=True)
    with open(out / "run.log", "w") as log:
        sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "run.log").read_text(errors="replace")
    if sim.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        print(f"kitlib_run: ngspice failed (see {out / 'run.log'})", file=sys.stderr)
        return 1
    if not args.post:   # the deck prints its own figures
        figures = re.findall(r"^(\w+ = \S+)\s*$", text, re.M)
        if not figures:
            print(f"kitlib_run: the deck printed no figure (see {out / 'run.log'})", file=sys.stderr)
            return 1
        print("\n".join(figures))
        return 0
    if args.post:
        env = dict(os.environ, SIGNOFF_DIR=str(out.resolve()), SIGNOFF_VDD=str(args.vdd))
        post = subprocess.run([sys.executable, str(ROOT / "benches" / args.post)], env=env)
        return 1 if post.returncode else 0
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
