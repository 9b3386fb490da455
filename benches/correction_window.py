import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vref import window  # noqa: E402
from vref.spice import finite_number  # noqa: E402

# A deck prints "correction ratio R" at the run's temperature, or "correction
# ratio R at T C" inside a temperature sweep, for every point whose figure counts.
POINT = re.compile(r"^correction ratio (\S+)(?: at (\S+) C)?$")


def points(log_text, run_temp):
    found = []
    for line in log_text.splitlines():
        match = POINT.match(line.strip())
        if match:
            temp = run_temp if match.group(2) is None else finite_number(match.group(2))
            found.append((finite_number(match.group(1)), temp))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        law = window.read_law(os.environ["SIGNOFF_PROCESS"])
        found = points((folder / "run.log").read_text(), float(os.environ["SIGNOFF_TEMP"]))
        if not found:
            print("the deck printed no correction ratio")
            return 1
        problems = []
        for ratio, temp in found:
            if ratio is None or temp is None:
                problems.append("a correction ratio line does not parse")
            else:
                problems.append(law.problem(ratio, temp))
    except (OSError, window.WindowFileError) as error:
        print(f"correction window failed: {error}")
        return 1

    problems = [problem for problem in problems if problem]
    for problem in problems[:10]:
        print(problem)
    if problems:
        print(f"{len(problems)} of {len(found)} points outside the correction's window, no figure counts")
        return 1
    print(f"correction's window held at {len(found)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
