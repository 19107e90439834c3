import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.pulse import COLUMNS
from measure.waves import MeasureError, read_table


def plot(source, target):
    wave = read_table(source, COLUMNS)
    time = wave["time"] * 1e6
    figure, (current, voltage) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    current.plot(time, wave["iload"] * 1e6, color="tab:blue")
    current.set_ylabel("electrode current (uA)")
    current.grid(alpha=0.3)
    voltage.plot(time, wave["we"], label="WE", color="tab:red")
    voltage.plot(time, wave["ce"], label="CE", color="tab:green")
    voltage.plot(time, wave["pd"], label="PD", color="gray", linestyle="--")
    voltage.set_ylabel("voltage (V)")
    voltage.set_xlabel("time (us)")
    voltage.legend(loc="upper right", fontsize=8)
    voltage.grid(alpha=0.3)
    figure.suptitle("full-scale biphasic pulse, schematic, tt")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    try:
        plot(*sys.argv[1:3])
    except (MeasureError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
