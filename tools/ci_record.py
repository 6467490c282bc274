"""Write runs/signoff.ci.txt from the report.json of each sign-off run of a CI clone.

    python3 tools/ci_record.py TITLE CLONE NAME [NAME ...] > runs/signoff.ci.txt

Each check becomes a "## check: status" line and each of its items a "name: status: text" line.
"""
import json
import sys
from pathlib import Path


class RecordError(ValueError):
    pass


def lines_of(report, name):
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) or not isinstance(report.get("checks"), dict):
        raise RecordError(f"{name}: report.json has no verdict or no checks")
    out = [f"# verdict: {report['verdict']}", f"# configuration: signoff/{name}.toml"]
    for check, body in report["checks"].items():
        if not isinstance(body, dict) or "status" not in body:
            raise RecordError(f"{name}: check {check} has no status")
        out.append(f"## {check}: {body['status']}")
        for item in body.get("items", []):
            out.append(f"{item['name']}: {item['status']}: {item.get('text', '')}")
    figures = report.get("figures", {})
    if figures:
        out.append("## figures")
        out += [f"{key} = {value}" for key, value in figures.items()]
    return out


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().split("\n")[2].strip(), file=sys.stderr)
        return 2
    title, clone, names = argv[1], Path(argv[2]), argv[3:]
    out = [f"# {title}", "# written by tools/ci_record.py from build/signoff/NAME/report.json of that clone"]
    try:
        for name in names:
            path = clone / "build" / "signoff" / name / "report.json"
            try:
                report = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise RecordError(f"{path}: {error}") from None
            out += lines_of(report, name)
    except RecordError as error:
        print(f"ci_record: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
