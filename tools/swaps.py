import subprocess
import sys

# These loops judge no row and cost about 20 CPU-minutes a corner, so they run from their own
# configuration outside signoff/, which CI does not run.
CONFIG = "tools/swaps.toml"
BENCHES = ["bloop", "swap_pfd", "swap_cp", "swap_div"]


def main():
    failed = []
    for bench in BENCHES:
        print(f"=== {bench}", flush=True)
        done = subprocess.run([sys.executable, "tools/bench.py", CONFIG, bench, "tt"])
        if done.returncode:
            failed.append(bench)
    if failed:
        sys.exit(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
