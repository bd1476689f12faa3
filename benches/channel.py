import sys

from talvik import model
from talvik.channel import conversion, trim, tuning_point
from talvik.ngspice import Corner, parallel, work_folder, bench_main

INPUTS = (0.1, 0.3, 0.5)
FIT_INPUTS = (0.1, 0.2, 0.4, 0.5)
VALID = 32


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    code, measured = trim(corner, folder)
    print("trim_code = %d" % code)
    print("trimmed frequency: %.3f MHz" % (measured[code] / 1e6))

    # TRANSIENTS FIRST, THEN THE MODEL'S TUNING POINTS
    jobs = [lambda vin=vin: conversion(corner, folder, vin, code) for vin in INPUTS]
    jobs += [lambda vin=vin: tuning_point(corner, folder, vin, code, measured[code]) for vin in FIT_INPUTS]
    outcomes = parallel(lambda job: job(), jobs)
    results, frequencies = outcomes[:len(INPUTS)], outcomes[len(INPUTS):]
    for vin, (mean, words, flags, reversals) in zip(INPUTS, results):
        print("vin %.1f V: mean %.4f count over 32 valid samples; counts %s"
              % (vin, mean, " ".join(str(word) if flag else "-" for word, flag in zip(words, flags))))
        print("vin %.1f V: %d rejected ngspice steps held back the Icarus time" % (vin, reversals))
    print("span_counts = %.4f" % (results[-1][0] - results[0][0]))

    # MODEL AGAINST TRANSISTORS
    # The transistor transient is noiseless, so the model runs without noise
    for vin, value in zip(FIT_INPUTS, frequencies):
        print("model tuning point vin %.2f V: %.3f MHz" % (vin, value / 1e6))
    fit = model.fit_tuning(FIT_INPUTS, frequencies, measured[code])
    print("model fit at %s, noise off: %s" % (corner.name, fit.describe()))
    vvp = model.build(folder, fit, "talvik_channel_model_noiseless")
    errors = []
    for vin, (mean, *_) in zip(INPUTS, results):
        counts = model.run_record(vvp, folder, "model_vin%.3f" % vin, VALID, offset=vin, white=False)
        errors.append(abs(counts.mean() - mean))
        print("vin %.1f V: model mean %.4f, transistor mean %.4f count over %d valid samples"
              % (vin, counts.mean(), mean, VALID))
    print("count_error = %.4f" % max(errors))
    print("count_error compares the real-number model without noise with the transistor channel")


if __name__ == "__main__":
    sys.exit(bench_main(main))
