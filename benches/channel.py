import sys

from talvik.channel import conversion, trim
from talvik.ngspice import Corner, parallel, work_folder, bench_main

INPUTS = (0.1, 0.3, 0.5)


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    code, measured = trim(corner, folder)
    print("trim_code = %d" % code)
    print("trimmed frequency: %.3f MHz" % (measured[code] / 1e6))
    results = parallel(lambda vin: conversion(corner, folder, vin, code), INPUTS)
    for vin, (mean, words, flags, reversals) in zip(INPUTS, results):
        print("vin %.1f V: mean %.4f count over 32 valid samples; counts %s"
              % (vin, mean, " ".join(str(word) if flag else "-" for word, flag in zip(words, flags))))
        print("vin %.1f V: %d rejected ngspice steps held back the Icarus time" % (vin, reversals))
    print("span_counts = %.4f" % (results[-1][0] - results[0][0]))


if __name__ == "__main__":
    sys.exit(bench_main(main))
