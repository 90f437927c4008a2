"""Noise of one adc reading (the mean of four samples 1 us apart) and of one sample, from the spectrum noise.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402

READING_SAMPLES = 4
SAMPLE_SPACING = 1e-6
LOW, HIGH = 10e3, 1e9
AVERAGES = (4, 16, 64, 256)
AVERAGE_LOW = 100.0


def main():
    frequencies, densities = measure.read_spectrum(os.path.join(os.environ["SIGNOFF_DIR"], "noise_spectrum.txt"))
    reading = measure.averaged_noise_rms(frequencies, densities, READING_SAMPLES, SAMPLE_SPACING, LOW, HIGH)
    sample = measure.averaged_noise_rms(frequencies, densities, 1, SAMPLE_SPACING, LOW, HIGH)
    print(f"reading_mv = {1000.0 * reading:.4f}")
    print(f"sample_mv = {1000.0 * sample:.4f}")

    # longer averages for the datasheet, with the flicker down to 100 Hz
    for count in AVERAGES:
        mean = measure.averaged_noise_rms(frequencies, densities, count, SAMPLE_SPACING, AVERAGE_LOW, HIGH)
        print(f"mean{count}_mv = {1000.0 * mean:.4f}")


if __name__ == "__main__":
    main()
