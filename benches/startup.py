import sys

from talvik.channel import startup, trim
from talvik.measure import slowest
from talvik.ngspice import Corner, bench_main, parallel, work_folder
from talvik.trim import HIGH_CODE, LOW_CODE


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    code, _ = trim(corner, folder)

    # ENDS OF THE RANGE AND THE TRIMMED CODE
    codes = sorted({LOW_CODE, HIGH_CODE, code})
    results = dict(zip(codes, parallel(lambda each: startup(corner, folder, each), codes)))
    for each, (time, steady, settled) in results.items():
        label = " (trimmed)" if each == code else ""
        if settled:
            print("code %2d%s: %.4f us to within 5 %% of %.3f MHz" % (each, label, time * 1e6, steady / 1e6))
        else:
            print("code %2d%s: not within 5 %% of %.3f MHz by the end of a %.1f us run, counted as %.1f us"
                  % (each, label, steady / 1e6, time * 1e6, time * 1e6))

    worst, time = slowest({each: result[0] for each, result in results.items()})
    print("trim_code = %d" % code)
    print("slowest_code = %d" % worst)
    print("startup_us = %.4f" % (time * 1e6))


if __name__ == "__main__":
    sys.exit(bench_main(main))
