"""Spectrum of the tb bench's held samples."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.spectrum import RecordError, tone_metrics
from measure.waves import WaveError, read_wrdata, sample_at


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="tb_wave.txt", help="file written by the deck, in the run folder")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--read", type=float, required=True, help="read instant within a period, s")
    parser.add_argument("--skip", type=int, required=True, help="warm-up periods")
    parser.add_argument("--count", type=int, required=True, help="samples in the record")
    parser.add_argument("--cycles", type=int, required=True, help="input periods in the record")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (top_p, top_n) = read_wrdata(folder / args.wave, ["v(topp)", "v(topn)"])

        # read each held value just before the next track edge
        instants = (args.skip + np.arange(args.count)) * args.period + args.read
        held = sample_at(time, top_p - top_n, instants)
        print(f"tb_post: {held.size} held samples from {instants[0] * 1e9:.2f} ns to {instants[-1] * 1e9:.2f} ns")

        metrics = tone_metrics(held, args.cycles, args.count)
    except (WaveError, RecordError) as error:
        print(f"tb_post: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {metrics['sfdr_db']:.3f}")
    print(f"sndr_db = {metrics['sndr_db']:.3f}")
    print(f"spur_bin = {metrics['spur_bin']}")
    print(f"held_amplitude_v = {metrics['amplitude']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
