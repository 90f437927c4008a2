"""Phase margins of the amplifier and follower loops from the loop gains that loop.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402

SAMPLING = ["1k", "1g"]


def read_loop(path):
    frequencies, gains = [], []
    with open(path, encoding="utf-8") as table:
        for line in table:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise measure.MeasureError(f"{path}: expected frequency, real, imaginary: {line!r}")
            frequency, real, imaginary = (float(field) for field in fields)
            frequencies.append(frequency)
            gains.append(complex(real, imaginary))
    return frequencies, gains


def main():
    folder = os.environ["SIGNOFF_DIR"]
    for switch in SAMPLING:
        amplifier = measure.phase_margin_deg(*read_loop(os.path.join(folder, f"amp_loop_{switch}.txt")))
        buffer = measure.phase_margin_deg(*read_loop(os.path.join(folder, f"buffer_loop_{switch}.txt")))
        print(f"phase_margin_deg = {amplifier:.2f}")
        follower = measure.phase_margin_deg(*read_loop(os.path.join(folder, f"follower_loop_{switch}.txt")))
        print(f"buffer_phase_margin_deg = {buffer:.2f}")
        print(f"follower_phase_margin_deg = {follower:.2f}")


if __name__ == "__main__":
    main()
