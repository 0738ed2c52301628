"""Types out the results table of doc/crossings.md from a signoff sim run's spec/values.csv.

python3 scripts/crossings_table.py build/crossings/corners/spec/values.csv CORNER [CORNER ...]
Each cell is the least and the greatest over the rows' other settings (RNG, load, code) at that corner.
"""

import csv
import sys
from collections import defaultdict

# row, label, limit, digits
ROWS = [
    ("vref_trim", "VREF after trim (%)", "+-0.3", 3),
    ("tc", "TC (ppm/C)", "30 max", 2),
    ("psrr", "PSRR at 10 kHz, code 15, 100 uA (dB)", "40 min", 1),
    ("psrr_load", "PSRR at 10 kHz, 0 and 100 uA (dB)", "40 min", 1),
    ("noise", "Noise (uVrms)", "150 max", 1),
    ("load_regulation", "Load regulation (mV)", "1 max", 3),
    ("ea_phase_margin_codes", "Error amplifier phase margin, codes 0, 15, 31 (deg)", "45 min", 1),
    ("follower_phase_margin", "Follower phase margin (deg)", "45 min", 1),
    ("trim_step_min", "Smallest trim step (%)", "0.2 min", 4),
    ("trim_step_max", "Largest trim step (%)", "0.3 max", 4),
    ("trim_reach_low", "Code 0 against mid (%)", "-3.75 max", 3),
    ("trim_reach_high", "Code 31 against mid (%)", "3.75 min", 3),
    ("trim_switch_ron", "Trim switch on resistance (kohm)", "20 max", 2),
    ("startup_hold_margin", "Tap difference held by the injector (mV)", "5 min", 1),
    ("amplifier_headroom", "Least VDS - VDSAT, both amplifiers (mV)", "50 min", 1),
    ("noise_stretch", "Stretch: noise (uVrms)", "90 max", 1),
    ("tc_stretch", "Stretch: TC (ppm/C)", "12 max", 2),
]


def read(path):
    values = defaultdict(list)
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            values[record["row"], corner].append(float(record["value"]))
    return values


def cell(numbers, digits):
    if not numbers:
        raise SystemExit("a row has no figure at a corner: the run is incomplete")
    low, high = min(numbers), max(numbers)
    if round(low, digits) == round(high, digits):
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def table(values, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row, label, limit, digits in ROWS:
        lines.append(f"| {label} | {limit} | " + " | ".join(cell(values[row, corner], digits) for corner in corners) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    print(table(read(argv[1]), argv[2:]))


if __name__ == "__main__":
    main(sys.argv)
