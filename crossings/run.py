"""Runs each block's shortest bench once at every crossing corner, two at a time, into build/crossings."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
from limits import CORNERS  # noqa: E402

CONFIG = "crossings/crossings.toml"
BENCHES = ["stability", "startup", "decision"]
OUTPUT = ROOT / "build/crossings"


def run(bench, corner):
    folder = OUTPUT / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return bench, corner, done.returncode, " ".join(command), done.stdout + done.stderr


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner["name"]) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    lines = []
    for bench, corner, code, command, output in results:
        lines += [f"== {bench} at {corner}, exit {code}", f"$ {command}", output.rstrip(), ""]
    (OUTPUT / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = [f"{bench} at {corner}" for bench, corner, code, _, _ in results if code]
    print("runs that failed or missed a row: " + (", ".join(failed) if failed else "none"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
