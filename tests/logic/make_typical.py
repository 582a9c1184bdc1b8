"""Write tests/cases/typical_frequencies.json from the tt post.log of a sweep run.

Usage: python3 tests/logic/make_typical.py build/<run>/spec/sweep/tt/post.log
"""

import json
import pathlib
import re
import sys

CODES = 8
OUTPUT = pathlib.Path(__file__).resolve().parents[1] / "cases" / "typical_frequencies.json"
LINE = re.compile(r"^\s*f_code([0-7])_vt600_ghz\s*=\s*([-+0-9.eE]+)\s*$")


def read_frequencies(log_path):
    frequencies = {}
    for line in log_path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            frequencies[int(match.group(1))] = float(match.group(2))
    missing = [code for code in range(CODES) if code not in frequencies]
    if missing:
        raise SystemExit(f"{log_path}: no f_codeN_vt600_ghz line for codes {missing}")
    return [frequencies[code] for code in range(CODES)]


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip())
    log_path = pathlib.Path(sys.argv[1])
    frequencies = read_frequencies(log_path)
    if any(later >= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise SystemExit(f"{log_path}: frequencies do not fall with the code: {frequencies}")

    record = {
        "generated": "by tests/logic/make_typical.py from the f_codeN_vt600_ghz lines of a sweep bench's post.log at tt, do not edit",
        "source": str(log_path),
        "vtune_v": 0.6,
        "frequencies_ghz": frequencies,
    }
    OUTPUT.write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {OUTPUT} from {log_path}")


if __name__ == "__main__":
    main()
