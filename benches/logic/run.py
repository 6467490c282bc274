import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases"
TABLES = ["tt", "slow", "fast", "edge_k55", "edge_k120"]
SUMMARY = re.compile(r"^summary (\S+) (\S+): checks (\d+) failures (\d+) cold_start_max_us (\S+) loss_cycles_max (\d+)$")


class ToolError(RuntimeError):
    pass


def run(command, folder, log):
    """Run a tool in folder, keep its output in log, and return the output."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise ToolError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return output


def convert_table(name, folder):
    """Write bands_NAME.csv as the plain numbers that the plant reads."""
    source = CASES / f"bands_{name}.csv"
    rows = [row for row in csv.reader(source.read_text().splitlines()) if row and not row[0].startswith("#")]
    if not rows or rows[0] != ["band", "vctrl_v", "f_ghz"]:
        raise ToolError(f"{source}: no band,vctrl_v,f_ghz header")
    table = {}
    for row in rows[1:]:
        try:
            band, vctrl, frequency = int(row[0]), float(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise ToolError(f"{source}: can't read the row {row}") from None
        table.setdefault(band, {})[vctrl] = frequency
    grid = sorted(table.get(0, {}))
    if sorted(table) != list(range(16)) or any(sorted(table[band]) != grid for band in table) or len(grid) < 2:
        raise ToolError(f"{source}: not 16 bands on one vctrl grid")
    lines = [f"16 {len(grid)}", " ".join(f"{v:.4f}" for v in grid)]
    lines += [" ".join(f"{table[band][v]:.7f}" for v in grid) for band in range(16)]
    path = folder / f"bands_{name}.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_case(name, mode, folder):
    """Run one testbench invocation and return (checks, failures, cold start in us, loss cycles)."""
    table = convert_table(name, folder)
    log = f"logic_{name}_{mode}.log"
    output = run(["vvp", "-n", "tb_logic.vvp", f"+table={table.name}", f"+name={name}", f"+mode={mode}"], folder, log)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    found = [SUMMARY.match(line) for line in output.splitlines() if line.startswith("summary")]
    if len(found) != 1 or not found[0]:
        raise ToolError(f"{log}: the testbench did not finish")
    _, _, checks, failed, cold, loss = found[0].groups()
    print(f"bench {name} {mode}: {checks} checks, {failed} failed")
    return int(checks), int(failed), float(cold), int(loss)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (ROOT / "build" / "work" / "logic" / "run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ToolError("no rtl/*.sv")
    start = time.process_time()
    failures, broken = 0, []

    versions = [run([tool, flag], folder, f"{tool}.version") for tool, flag in
                [("iverilog", "-V"), ("vvp", "-V"), ("verilator", "--version")]]
    (folder / "versions.log").write_text("".join(text.splitlines()[0] + "\n" for text in versions))

    # LINT
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "donq_ctrl", *rtl],
                          cwd=folder, capture_output=True, text=True)
    (folder / "lint.log").write_text(lint.stdout + lint.stderr)
    if "%Warning" in lint.stderr or "%Error" in lint.stderr or lint.returncode != 0:
        failures += 1
        print("FAIL lint: Verilator -Wall reports problems, see lint.log")
        print(lint.stderr, file=sys.stderr)

    # BUILD
    run(["iverilog", "-g2012", "-o", "tb_logic.vvp", *rtl, str(BENCH / "plant.sv"), str(BENCH / "tb_logic.sv")],
        folder, "build_logic.log")
    run(["iverilog", "-g2012", "-o", "tb_reset.vvp", *rtl, str(BENCH / "tb_reset.sv")], folder, "build_reset.log")

    # LOGIC CASES
    # A run that crashes or stops early counts as one failure, and the others still run.
    cold_start_us, loss_cycles, checks = 0.0, 0, 0
    for name, mode in [(name, "sweep") for name in TABLES] + [("tt", "cases")]:
        try:
            count, failed, cold, loss = run_case(name, mode, folder)
        except ToolError as error:
            broken.append(str(error))
            failures += 1
            print(f"FAIL bench {name} {mode}: {error}")
            continue
        checks += count
        failures += failed
        cold_start_us = max(cold_start_us, cold)
        loss_cycles = max(loss_cycles, loss)

    # RESET TEST
    output = run(["vvp", "-n", "tb_reset.vvp"], folder, "reset.log")
    unknown = re.findall(r"^unknown_outputs (\d+)$", output, re.M)
    wrong = re.findall(r"^reset_values_wrong (\d+)$", output, re.M)
    if len(unknown) != 1 or len(wrong) != 1:
        raise ToolError("reset.log: the reset test did not finish")
    failures += int(wrong[0])

    print(f"checks = {checks}")
    print(f"cold_start_max_us = {cold_start_us:.3f}")
    print(f"loss_cycles_max = {loss_cycles}")
    print(f"cpu_s = {time.process_time() - start + sum(os.times()[2:4]):.1f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown[0]}")
    if broken:
        raise ToolError("; ".join(broken))


if __name__ == "__main__":
    try:
        main()
    except (ToolError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
