# Curves of the datasheet, drawn with matplotlib from the files that the benches write.
# Run by `make plots`, which installs matplotlib from PyPI into build/plotenv first.
#
# usage: python doc/plots.py loop OPAMP_LOOP.DAT PNG
#        python doc/plots.py inl MODEL_INL.CSV CORNER PNG
#        python doc/plots.py hist VALUES.CSV ROW LIMIT_LO LIMIT_HI TITLE PNG
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 90


def loop(dat, png):
    """Integrator loop gain and phase from the op-amp bench's wrdata (freq, dB, freq, degrees)."""
    freq, gain, phase = [], [], []
    with open(dat) as f:
        for line in f:
            fields = line.split()
            if len(fields) != 4:
                raise SystemExit(f"{dat}: row of {len(fields)} fields: {line.strip()}")
            freq.append(float(fields[0]))
            gain.append(float(fields[1]))
            phase.append(float(fields[3]))
    if len(freq) < 10:
        raise SystemExit(f"{dat}: {len(freq)} rows")
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.semilogx(freq, gain, color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(freq, phase, color="tab:red")
    bottom.axhline(-180, color="grey", linewidth=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title("Integrator loop of the op-amp, tt, extracted op-amp")
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)


def inl(path, corner, png):
    """Transitions of the 1024-count ramp against the ideal, and the end-point INL and DNL."""
    code, error, inl_lsb, dnl_lsb = [], [], [], []
    with open(path) as f:
        for row in csv.DictReader(f):
            code.append(int(row["code"]))
            error.append(float(row["transition_mv"]) - float(row["ideal_mv"]))
            inl_lsb.append(float(row["inl_lsb"]))
            dnl_lsb.append(float(row["dnl_lsb"]))
    if len(code) != 1023:
        raise SystemExit(f"{path}: {len(code)} transitions, not 1023")
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.plot(code, error, color="tab:blue", linewidth=0.8)
    top.set_ylabel("transition - (k - 0.5) mV,\nin LSB")
    top.grid(True, linewidth=0.3)
    bottom.plot(code, inl_lsb, color="tab:blue", linewidth=0.8, label="INL")
    bottom.plot(code[:-1], dnl_lsb[:-1], color="tab:orange", linewidth=0.6, label="DNL")
    bottom.axhline(1, color="grey", linewidth=0.6)
    bottom.axhline(-1, color="grey", linewidth=0.6)
    bottom.set_ylabel("end-point (LSB)")
    bottom.set_xlabel("code k")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"Model, 1024-count mode, {corner} parameters")
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)


def hist(path, row, lo, hi, title, png):
    """Histogram of one row's mismatch samples from a signoff sim run's values.csv."""
    values, unit = [], ""
    with open(path) as f:
        for entry in csv.DictReader(f):
            if entry["row"] != row:
                continue
            values.append(float(entry["value"]))
            unit = entry["unit"]
    if not values:
        raise SystemExit(f"{path}: no samples of {row}")
    fig, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=25, color="tab:blue")
    # The limits are drawn where they fall inside the samples' own span, and named otherwise.
    span = max(values) - min(values)
    left, right = min(values) - 0.1 * span, max(values) + 0.1 * span
    shown = [limit for limit in (lo, hi) if left <= limit <= right]
    for limit in shown:
        axis.axvline(limit, color="tab:red", linewidth=0.8)
    axis.set_xlim(min([left] + shown), max([right] + shown))
    axis.set_xlabel(f"{row} ({unit}); limits {lo:g} to {hi:g} {unit}")
    axis.set_ylabel("seeds")
    axis.set_title(f"{title}, {len(values)} seeds at tt")
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)


def main(argv):
    if len(argv) == 3 and argv[0] == "loop":
        loop(argv[1], argv[2])
    elif len(argv) == 4 and argv[0] == "inl":
        inl(argv[1], argv[2], argv[3])
    elif len(argv) == 7 and argv[0] == "hist":
        hist(argv[1], argv[2], float(argv[3]), float(argv[4]), argv[5], argv[6])
    else:
        raise SystemExit("usage: plots.py loop DAT PNG | inl CSV CORNER PNG | hist CSV ROW LO HI TITLE PNG")


if __name__ == "__main__":
    main(sys.argv[1:])
