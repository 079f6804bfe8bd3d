import json
import sys
from pathlib import Path


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def main(report_path, pending_path="signoff/pending", listed_path="tests/misses.txt"):
    report = json.loads(Path(report_path).read_text())
    rows = pending_rows(pending_path)
    name = report["name"]
    print(f"sign-off items not met ({report['verdict']}):")
    for check, result in report["checks"].items():
        for item in result["items"]:
            if item["status"] in ("fail", "error"):
                key = f"{name}:{check}:{item['name']}"
                reason = rows.get(key) or rows.get(f"{name}:{check}") or "not on the pending list"
                print(f"  {key:36} {reason}")

    listed = Path(listed_path)
    print("own test cases that fail and are kept:")
    lines = [line for line in listed.read_text().splitlines() if line.strip()] if listed.exists() else []
    print("\n".join(f"  {line}" for line in lines) if lines else "  none")


if __name__ == "__main__":
    main(*sys.argv[1:])
