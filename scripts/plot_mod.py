#!/usr/bin/env python3
"""Integrator outputs and bitstreams of one mod_dc run, once a clock, as a PNG."""

import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from jurma.bitstream import read_table, sample, sample_levels
from jurma.combiner import window_start
from jurma.dc_code import clock_times

CLOCKS = 64


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="mod_dc.dat of one run")
    parser.add_argument("--title", required=True, help="the run that made the data")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    table = read_table(args.data)
    first = window_start()
    times = clock_times(first + CLOCKS)[first:]
    clock = np.arange(first, first + CLOCKS)
    v1 = sample_levels(table, "v(xmod.v1p)", times) - sample_levels(table, "v(xmod.v1n)", times)
    v2 = sample_levels(table, "v(xmod.v2p)", times) - sample_levels(table, "v(xmod.v2n)", times)
    y1 = sample(table, "v(y1)", times)
    y2 = sample(table, "v(y2)", times)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    top.step(clock, v1, where="post", label="V1")
    top.step(clock, v2, where="post", label="V2")
    top.set_ylabel("differential (V)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(clock, y1 + 1.25, where="post", label="y1 (offset)")
    bottom.step(clock, y2 - 1.25, where="post", label="y2 (offset)")
    bottom.set_yticks([])
    bottom.set_xlabel("clock at PHI2 rising")
    bottom.legend(loc="upper right", fontsize=8)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
