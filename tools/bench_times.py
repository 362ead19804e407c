"""Run time of each bench in a signoff run."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Span of the write times of the files in one run folder."""
    # Skip links, because the sequencer's link points at a file built before the run began.
    stamps = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not stamps:
        raise ValueError(f"{folder} holds no files")
    return max(stamps) - min(stamps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, for example build/signoff/taulis/spec")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"bench_times: {args.spec} is missing", file=sys.stderr)
        return 1

    print(f"{'bench':<12} {'runs':>5} {'longest s':>10} {'total s':>9}")
    for bench in sorted(path for path in args.spec.iterdir() if path.is_dir()):
        try:
            runs = [run_seconds(point) for point in bench.iterdir() if point.is_dir()]
        except ValueError as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
        if runs:
            print(f"{bench.name:<12} {len(runs):>5} {max(runs):>10.0f} {sum(runs):>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
