import sys

from talvik import budget, model, spectrum
from talvik.channel import TUNING_INPUTS, trim, tuning_point
from talvik.ngspice import Corner, parallel, work_folder, bench_main

RECORD = 65536
AMPLITUDE = 0.1  # V, -6 dBFS
TONE = 1e3


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    code, measured = trim(corner, folder)
    view = budget.core_view(corner.netlist)
    sense = budget.sense_resistor(corner.netlist)

    # TUNING POINTS AND NOISE RUNS
    points = [vin for vin in TUNING_INPUTS if abs(vin - model.ZERO_INPUT) > 1e-9]
    jobs = [lambda vin=vin: tuning_point(corner, folder, vin, code, measured[code]) for vin in points]
    jobs += budget.noise_jobs(corner, folder / "noise", code, view)
    results = parallel(lambda job: job(), jobs)
    frequencies = dict(zip(points, results[:len(points)]))
    frequencies[model.ZERO_INPUT] = measured[code]
    noise = budget.noise_estimate(results[len(points):], corner.name, sense)
    inputs = sorted(frequencies)
    for vin in inputs:
        print("vin %.2f V: %.3f MHz" % (vin, frequencies[vin] / 1e6))
    print("trim_code = %d" % code)

    # FIT
    fit = model.fit_tuning(inputs, [frequencies[vin] for vin in inputs], measured[code])
    fit = model.with_noise(fit, noise["flicker"], noise["thermal"])
    print("model fit at %s: %s" % (corner.name, fit.describe()))
    print("noise is an estimate from .noise at 0.3 V and code %d, input-referred over %g Hz to %g kHz: "
          "1/f %.3f uV rms, thermal %.3f uV rms (%s input block, %s core)"
          % (code, spectrum.BAND[0], spectrum.BAND[1] / 1e3, noise["flicker"] * 1e6, noise["thermal"] * 1e6,
             budget.input_view(corner.netlist), view))

    # RECORDS WITH AND WITHOUT THE WHITE PART
    vvp = model.build(folder, fit)
    records = parallel(lambda white: model.run_record(vvp, folder, "record_white_%s" % ("on" if white else "off"),
                                                      RECORD, amplitude=AMPLITUDE, tone=TONE, white=white),
                       [True, False])
    sndr = spectrum.sndr_db(records[0])
    jitter = spectrum.snr_of_difference_db(records[0], records[1])

    output = folder / "model_counts.txt"
    lines = ["# model record at %s: %d valid counts at 2.048 MHz, %g V %g kHz tone about 0.3 V (-6 dBFS), "
             "1/f and white noise from the .noise estimate" % (corner.name, RECORD, AMPLITUDE, TONE / 1e3)]
    output.write_text("\n".join(lines + ["%d" % count for count in records[0]]) + "\n")

    print("figures from the real-number model fitted at %s, not from a transistor run" % corner.name)
    print("sndr_db = %.3f" % sndr)
    print("jitter_snr_db = %.3f" % jitter)
    print("jitter_snr_db is the tone against the in-band difference of the record with and without the "
          "white part, every other draw the same; the difference also holds the quantization error that "
          "the white part decorrelates")
    print("record written to %s" % output)


if __name__ == "__main__":
    sys.exit(bench_main(main))
