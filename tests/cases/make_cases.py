import shutil
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
OUTPUTS = ["pulse_rc.raw", "pulse_rc_ascii.raw", "pulse_rc_pairs.txt", "pulse_rc_single.txt", "pulse_rc_ac.raw", "op_tran.raw"]


def run(deck, *options, folder):
    shutil.copy(CASES / deck, folder)
    subprocess.run(["ngspice", "-b", *options, deck], cwd=folder, check=True, capture_output=True)


def generate(folder):
    """Write the waveform cases into folder from their decks, and return the folder."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run("pulse_rc.sp", folder=folder)
    run("op_tran.sp", "-r", "op_tran.raw", folder=folder)
    missing = [output for output in OUTPUTS if not (folder / output).is_file()]
    if missing:
        raise FileNotFoundError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for output in OUTPUTS:
        print(generate(sys.argv[1]) / output)
