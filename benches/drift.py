import sys

from talvik import measure
from talvik.channel import oscillator_frequency, trim
from talvik.ngspice import Corner, parallel, work_folder, bench_main

CALIBRATION_VDD = 1.8
CALIBRATION_TEMP = 27.0
POINTS = (0.15, 0.45)
TEMPERATURES = (-40.0, 105.0)


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    code, _ = trim(corner, folder, vdd=CALIBRATION_VDD, temp=CALIBRATION_TEMP)

    # Counts per sample taken as f / fs, which the counter's mean converges to
    cases = [(temp, vin) for temp in (CALIBRATION_TEMP,) + TEMPERATURES for vin in POINTS]
    counts = parallel(lambda case: oscillator_frequency(
        corner, folder, case[1], code, vdd=CALIBRATION_VDD, temp=case[0]) / measure.SAMPLE_RATE, cases)
    count = dict(zip(cases, counts))

    def gain(temp):
        return (count[(temp, POINTS[1])] - count[(temp, POINTS[0])]) / (POINTS[1] - POINTS[0])

    reference = gain(CALIBRATION_TEMP)
    offset = count[(CALIBRATION_TEMP, POINTS[0])] - reference * POINTS[0]
    print("trim_code = %d" % code)
    print("calibration: gain %.3f count/V, offset %.3f count at 27 C" % (reference, offset))
    drifts = []
    for temp in TEMPERATURES:
        drifts.append(100.0 * abs(gain(temp) / reference - 1.0))
        print("gain at %g C: %.3f count/V (%.2f%% from 27 C)" % (temp, gain(temp), drifts[-1]))
    print("gain_drift_pct = %.4f" % max(drifts))


if __name__ == "__main__":
    sys.exit(bench_main(main))
