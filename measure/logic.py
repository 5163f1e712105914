import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT = 300       # s, per compile or run

# The RTL goes last, so it takes the timescale of the files before it.
BENCHES = [
    ("logic_tb", "failures", ["benches/logic_tb.sv", "model/stage_model.sv", "rtl/stage_logic.sv"]),
    ("logic_reset_tb", "unknown_outputs", ["benches/logic_reset_tb.sv", "rtl/stage_logic.sv"]),
]


class LogicError(Exception):
    pass


def figure(text, name):
    """The count that a bench prints once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name}' lines")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"garbled line '{lines[0]}'")
    return int(found.group(1))


def run(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} timed out after {TIMEOUT} s")
    if result.returncode != 0:
        raise LogicError(f"{what} failed with exit code {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(folder, bench, name, sources):
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise LogicError(f"{bench}: missing {', '.join(missing)}")
    image = Path(folder) / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources],
        f"{bench} compile")
    text = run(["vvp", "-n", str(image)], f"{bench} run")

    # Bench messages pass through, the figure is printed once by main.
    for line in text.splitlines():
        if not re.match(rf"\s*{name}\s*=", line) and "$finish" not in line:
            print(f"{bench}: {line}")
    return figure(text, name)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not on the path", file=sys.stderr)
            return 1

    figures = {}
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        with tempfile.TemporaryDirectory(dir=folder) as scratch:
            for bench, name, sources in BENCHES:
                figures[name] = simulate(scratch, bench, name, sources)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
