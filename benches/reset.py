"""Reset bench of the digital block: Icarus runs rtl/bacora_logic.sv, with rtl/trim_search.sv and
rtl/fuse_prog.sv, under tb/reset_tb.sv.

Prints `unknown_outputs = N` (reset.unknown_outputs), the output bits that are x or z after reset and
after a few reference cycles with rst_n high. Any failure to compile or run, or a log
without the bench's count and end line, exits non-zero with no figure.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "reset_tb.sv"] + [ROOT / "rtl" / name for name in
                                          ("bacora_logic.sv", "trim_search.sv", "fuse_prog.sv")]
TIMEOUT_S = 120


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    (ROOT / "build").mkdir(exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="reset_", dir=ROOT / "build"))


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RuntimeError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} ran over {TIMEOUT_S} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited {done.returncode}: see {log}")
    return done.stdout


def main():
    folder = run_folder()
    image = folder / "reset_tb.vvp"
    try:
        for source in SOURCES:
            if not source.is_file():
                raise RuntimeError(f"{source} is missing")
        run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
            folder / "iverilog.log")
        out = run(["vvp", "-n", str(image)], folder / "vvp.log")
        lines = out.splitlines()
        counts = [m for m in (re.fullmatch(r"unknown_output_bits (\d+)", l.strip()) for l in lines) if m]
        if "reset_tb_end" not in (l.strip() for l in lines) or len(counts) != 1:
            raise RuntimeError(f"no count and end line in the bench's log: see {folder / 'vvp.log'}")
    except RuntimeError as failure:
        print(f"reset bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {int(counts[0].group(1))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
