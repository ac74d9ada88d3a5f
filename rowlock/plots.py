"""Committed plots from the last runs"""

import shutil
import sys

from rowlock import spice

CORNERS = ("tt", "ss", "ff")
IMAGES = spice.ROOT / "doc" / "img"
BUILD = spice.ROOT / "build"

# Each plot, and the run folders that may hold it, standalone runs first
SOURCES = {
    "lane_eye_{corner}.png": ["runs/{corner}", "signoff/rowlock/spec/lane/{corner}"],
    "stat_eye_{corner}.png": ["blocks/{corner}", "signoff/rowlock/spec/blocks/{corner}"],
    "bathtub_{corner}.png": ["blocks/{corner}", "signoff/rowlock/spec/blocks/{corner}"],
}


def newest(name, folders, corner):
    """The newest copy of a plot among its run folders, or None"""
    found = [BUILD / folder.format(corner=corner) / name for folder in folders]
    found = [path for path in found if path.is_file()]
    return max(found, key=lambda path: path.stat().st_mtime) if found else None


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    missing = []
    for pattern, folders in SOURCES.items():
        for corner in CORNERS:
            name = pattern.format(corner=corner)
            source = newest(name, folders, corner)
            if source is None:
                missing.append(name)
                continue
            shutil.copyfile(source, IMAGES / name)
            print(f"copied {source.relative_to(spice.ROOT)} to doc/img/{name}", flush=True)
    for name in missing:
        print(f"no run has made {name} yet, so doc/img keeps what it has", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
