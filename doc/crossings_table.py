"""Print the crossings table (reStructuredText) from the logs that `make crossings` leaves in build/."""
import re
import sys
import tomllib
from pathlib import Path

with open(Path(__file__).parent.parent / "crossings" / "crossings.toml", "rb") as file:
    CORNERS = [corner["name"] for corner in tomllib.load(file)["corner"]]
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (\S+)")


def read(log):
    rows = {}
    for line in log.read_text().splitlines():
        match = ROW.match(line)
        if match:
            name, status, value = match.groups()
            if status == "not measured":
                rows[name] = "not measured"
                continue
            text = f"{float(value):.4g}"
            rows[name] = text if status == "met" else f"**{text} missed**"
    if not rows:
        sys.exit(f"{log}: no row lines")
    return rows


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build")
    tables = {corner: read(folder / f"crossings-{corner}.log") for corner in CORNERS}
    names = list(dict.fromkeys(name for rows in tables.values() for name in rows))
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - row")
    for corner in CORNERS:
        print(f"     - {corner}")
    for name in names:
        print(f"   * - {name}")
        for corner in CORNERS:
            print(f"     - {tables[corner].get(name, 'no line')}")


if __name__ == "__main__":
    main()
