import sys

from talvik.core import trim
from talvik.ngspice import Corner, work_folder, bench_main
from talvik.trim import error_pct


def main():
    corner = Corner.from_environment()
    code, measured, current = trim(corner, work_folder())
    for each in sorted(measured):
        print("code %2d: %.3f MHz" % (each, measured[each] / 1e6))
    print("iin_bench_ua = %.4f" % (current * 1e6))
    print("trim_code = %d" % code)
    print("f0_error_pct = %.4f" % error_pct(measured[code]))


if __name__ == "__main__":
    sys.exit(bench_main(main))
