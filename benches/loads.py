import sys

from talvik.channel import CLOCK_LOAD, oscillator_frequency
from talvik.ngspice import Corner, parallel, work_folder, bench_main

CODE = 15
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    cells, clock = parallel(lambda load: oscillator_frequency(corner, folder, 0.3, CODE, load=load),
                            [FLOP, CLOCK_LOAD])
    print("code %d, 0.3 V: %.4f MHz with the whole flops, %.4f MHz with their clock nets"
          % (CODE, cells / 1e6, clock / 1e6))
    print("load_error_pct = %.4f" % (100.0 * abs(clock / cells - 1.0)))


if __name__ == "__main__":
    sys.exit(bench_main(main))
