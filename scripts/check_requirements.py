#!/usr/bin/env python3
# ==============================================================================
# check_requirements.py          Stops when a listed Python package is missing
# ==============================================================================

import importlib
import sys
from pathlib import Path


def packages(path):
    names = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.append(line.split("=")[0].split("<")[0].split(">")[0].strip())
    if not names:
        raise SystemExit(f"check_requirements.py: {path} lists no package")
    return names


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "requirements.txt"
    if not Path(path).is_file():
        raise SystemExit(f"check_requirements.py: {path} not found")
    missing = []
    for name in packages(path):
        try:
            importlib.import_module(name)
        except ImportError:
            missing.append(name)
    if missing:
        raise SystemExit(f"make: Python package {', '.join(missing)} is not installed; "
                         f"install the project's packages with: {Path(sys.executable).name} -m pip install -r {path}")


if __name__ == "__main__":
    main()
