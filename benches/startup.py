import sys

from talvik.channel import STARTUP_INPUTS, startup, trim
from talvik.measure import slowest
from talvik.ngspice import Corner, bench_main, parallel, work_folder
from talvik.trim import HIGH_CODE, LOW_CODE


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    code, _ = trim(corner, folder)

    # BOTH ENDS OF THE INPUT, AT BOTH ENDS OF THE TRIM RANGE AND THE TRIMMED CODE
    codes = sorted({LOW_CODE, HIGH_CODE, code})
    cases = [(vin, each) for vin in STARTUP_INPUTS for each in codes]
    results = dict(zip(cases, parallel(lambda case: startup(corner, folder, *case), cases)))
    for (vin, each), (time, steady, settled) in results.items():
        label = "vin %.1f V, code %2d%s" % (vin, each, " (trimmed)" if each == code else "")
        if settled:
            print("%s: %.4f us to within 5 %% of %.3f MHz" % (label, time * 1e6, steady / 1e6))
        else:
            print("%s: not within 5 %% of %.3f MHz by the end of a %.1f us run, counted as %.1f us"
                  % (label, steady / 1e6, time * 1e6, time * 1e6))

    (vin, worst), time = slowest({case: result[0] for case, result in results.items()})
    print("trim_code = %d" % code)
    print("slowest_input_v = %.1f" % vin)
    print("slowest_code = %d" % worst)
    print("startup_us = %.4f" % (time * 1e6))


if __name__ == "__main__":
    sys.exit(bench_main(main))
