import os
import sys
from pathlib import Path

from talvik.measure import MeasurementError, startup_time
from talvik.ngspice import SimulationError, read_table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "startup.txt")
    print("startup_us = %.4f" % (startup_time(table["time"], table["v(clk_vco)"], vdd / 2) * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, SimulationError, MeasurementError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
