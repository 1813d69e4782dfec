"""Records run results in doc/: the model's sweeps (make model) and the last sign-off's table (make record)."""

import argparse
import csv
import datetime
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
ALL_CORNERS = ("notch_map.csv", "im3.csv", "desense.csv")     # the others are kept at tt
TYPICAL = ("gain_response.csv", "notch_response.csv", "noise.csv")


def commit():
    """The checked-out commit, marked where the tree has local changes."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    name = git("rev-parse", "--short", "HEAD") or "unknown commit"
    return name + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def read_rows(path):
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if len(rows) < 2:
        raise ValueError(f"{path} holds no rows")
    return rows[0], rows[1:]


def model(sweeps, desense, out):
    """Gathers the per-corner files of the model sweeps and the transistors' desense run."""
    out.mkdir(parents=True, exist_ok=True)
    run = (f"# run: make model on commit {commit()}, {stamp()}; signoff sim benches/extended.toml model_sweeps "
           f"at {', '.join(CORNERS)} and desense at tt")
    missing = []
    for name in ALL_CORNERS + TYPICAL:
        corners = CORNERS if name in ALL_CORNERS else ("tt",)
        header, rows = None, []
        for corner in corners:
            path = sweeps / "spec" / "model_sweeps" / corner / name
            if not path.is_file():
                missing.append(f"{name} at {corner}")
                continue
            header, found = read_rows(path)
            rows += found
        if name == "desense.csv":
            path = desense / "spec" / "desense" / "tt" / name
            if path.is_file():
                header, found = read_rows(path)
                rows += found
            else:
                missing.append("desense.csv on transistors at tt")
        if header is None:
            continue
        with open(out / name, "w", newline="") as target:
            source = "the model's block runs" + (" and the desense bench on transistors" if name == "desense.csv" else "")
            target.write(f"# Written by make model (glotch/record.py) from {source}, not edited.\n{run}\n")
            writer = csv.writer(target)
            writer.writerow(header)
            writer.writerows(rows)
    (out / "missing.txt").write_text(run[2:] + "\n" + ("".join(f"missing: {item}\n" for item in missing)
                                                       or "nothing missing\n"))
    return missing


def signoff(spec, out, note):
    """Copies a whole sign-off's table and values beside a line that names the run."""
    out.mkdir(parents=True, exist_ok=True)
    # the commit is read before the copies, which are themselves tracked files
    text = f"signoff run signoff/glotch.toml on commit {commit()}, recorded {stamp()}"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise FileNotFoundError(f"{spec / name} is missing: run signoff run signoff/glotch.toml first")
        shutil.copy(spec / name, out / name)
    (out / "run.txt").write_text(text + (f"; {note}" if note else "") + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("model", "signoff"))
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--note", default="", help="how the sign-off was run, for the record")
    args = parser.parse_args()
    if args.what == "model":
        missing = model(args.build / "model", args.build / "desense", ROOT / "doc" / "model")
        if missing:
            sys.exit("make model: missing " + "; ".join(missing))
    else:
        signoff(args.build / "signoff" / "glotch" / "spec", ROOT / "doc" / "records" / "signoff", args.note)


if __name__ == "__main__":
    main()
