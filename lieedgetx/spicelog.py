"""The one rule by which an ngspice log counts as a failed run (standard library only)."""

import re
import sys

# a singular matrix during gmin stepping is recovered from and is not listed here; a failed
# operating point ends in one of these
ERRORS = re.compile(r"^(error|fatal)|aborted|timestep too small|iteration limit|could not be found|"
                    r"stepping failed\s*$(?![\s\S]*stepping completed)|simulation interrupted|no such|"
                    r"could not|unknown subckt|cannot open", re.IGNORECASE | re.MULTILINE)


def failure(text):
    """The first line of the log that fails the run, or None."""
    found = ERRORS.search(text)
    if found is None:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    end = text.find("\n", found.end())
    return text[start:end if end >= 0 else len(text)].strip()


if __name__ == "__main__":
    with open(sys.argv[1], errors="replace") as log:
        line = failure(log.read())
    if line is not None:
        print(line)
        sys.exit(1)
