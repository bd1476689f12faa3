import sys

import numpy as np

from talvik import measure
from talvik.channel import TUNING_INPUTS as INPUTS, trim, tuning_point
from talvik.ngspice import Corner, parallel, work_folder, bench_main


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    code, measured = trim(corner, folder)
    frequencies = np.array(parallel(
        lambda vin: measured[code] if abs(vin - 0.3) < 1e-9 else tuning_point(corner, folder, vin, code, measured[code]),
        INPUTS))
    for vin, value in zip(INPUTS, frequencies):
        print("vin %.2f V: %.3f MHz" % (vin, value / 1e6))
    print("trim_code = %d" % code)
    print("deviation_mhz = %.4f" % (measure.deviation(frequencies[0], frequencies[4], frequencies[-1]) / 1e6))
    print("nonlinearity_pct = %.4f" % measure.nonlinearity_pct(INPUTS, frequencies))
    print("top_frequency_mhz = %.4f" % (frequencies.max() / 1e6))


if __name__ == "__main__":
    sys.exit(bench_main(main))
