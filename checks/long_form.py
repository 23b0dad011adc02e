import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: ")
END = "Not a sign-off."


def stretch_rows(config):
    names = set()
    seen = set()
    files = [Path(config)]
    while files:
        path = files.pop()
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        files += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        names |= {row["name"] for row in data.get("spec", []) if row.get("stretch")}
    return names


def pending_keys(path):
    return [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()]


# A long form passes when every row it prints is met, a stretch row, or a
# missed row that stands on the pending list, as in signoff run. A run that
# failed leaves its rows not measured, which fails here.
def judge(log, config, pending):
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    stretch = stretch_rows(config)
    keys = pending_keys(pending)
    lines = Path(log).read_text().splitlines()
    problems = []
    waiting = []
    if not any(line.startswith(END) for line in lines):
        problems.append(f"{log} has no line '{END}', so signoff sim did not finish")
    rows = 0
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if match is None:
            problems.append(f"unread row line: {line}")
            continue
        rows += 1
        row, status = match.groups()
        if status in ("met", "measured") or status == "missed" and row in stretch:
            continue
        key = f"{name}:spec:{row}"
        if status == "missed" and any(fnmatch.fnmatchcase(key, pattern) or fnmatch.fnmatchcase(f"{name}:spec", pattern)
                                      for pattern in keys):
            waiting.append(row)
            continue
        problems.append(f"row {row} {status}" + (", and it is not on the pending list" if status == "missed" else ""))
    if not rows:
        problems.append(f"{log} holds no row")
    return problems, waiting


def main(arguments):
    if len(arguments) != 3:
        print("usage: long_form.py LOG CONFIG PENDING", file=sys.stderr)
        return 2
    try:
        problems, waiting = judge(*arguments)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"FAIL: {error}")
        return 1
    for row in waiting:
        print(f"pending: row {row} missed, and it stands on the pending list")
    if problems:
        print("FAIL: " + "; ".join(problems))
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
