"""Run the behavioural loop and each swap from the model to transistors, one after another, at tt."""

import subprocess
import sys

BENCHES = ["bloop", "swap_pfd", "swap_cp", "swap_div"]


def main():
    failed = []
    for bench in BENCHES:
        print(f"=== {bench}", flush=True)
        done = subprocess.run([sys.executable, "tools/bench.py", "signoff/donq.toml", bench, "tt"])
        if done.returncode:
            failed.append(bench)
    if failed:
        sys.exit(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
