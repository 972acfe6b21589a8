"""Figures of the sensor's benches, printed as name = value for the sign-off tool."""
import os
import sys

from sensor import reading

REPLICA_INVERTING = False


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise reading.ReadingError("SIGNOFF_DIR is not set")
    return folder


def convert(folder):
    waves = reading.load(os.path.join(folder, "convert.txt"))
    figures = reading.conversion(waves)
    time = waves["time"]
    supply = float(max(waves["vdd"]))
    opened, closed = figures["window"]
    delay, _ = reading.replica_delay(time, reading.signal(waves, "rep_in"),
                                     reading.signal(waves, "rep_out"), supply / 2,
                                     opened, closed, REPLICA_INVERTING)
    delay_ps = delay * 1e12
    code_ps = reading.LSB_PS * figures["code"]
    reading_ps = reading.LSB_PS * figures["reading_lsb"]
    print(f"code = {figures['code']}")
    print(f"cycles = {figures['cycles']}")
    print(f"window_cycles = {figures['window_cycles']}")
    print(f"residue_lsb = {figures['residue_lsb']:.4f}")
    print(f"step_mv = {figures['step_v'] * 1e3:.3f}")
    print(f"replica_ps = {delay_ps:.3f}")
    print(f"reading_ps = {reading_ps:.3f}")
    print(f"error_ps = {code_ps - delay_ps:.3f}")
    print(f"reading_error_ps = {reading_ps - delay_ps:.3f}")
    bias = reading.bias_check(waves, figures["window"][0])
    for name, (start, at_window, moved) in bias.items():
        print(f"{name}_op_v = {start:.4f}")
        print(f"{name}_window_v = {at_window:.4f}")
        print(f"{name}_moved_pct = {100 * moved:.3f}")
    # The figures above stay in the log, but the run counts only from a settled sensor.
    reading.refuse_unsettled(bias)


def readings(folder, name, count):
    waves = reading.load(os.path.join(folder, f"{name}.txt"))
    values = []
    for index in range(count):
        figures = reading.conversion(waves, index=index)
        values.append(reading.LSB_PS * figures["reading_lsb"])
        print(f"reading{index}_ps = {values[-1]:.3f}")
        print(f"code{index} = {figures['code']}")
    return values


def supply(folder):
    values = readings(folder, "supply", 3)
    print(f"span_ps = {max(values) - min(values):.3f}")


def ripple(folder):
    values = readings(folder, "ripple", 3)
    clean = values[0]
    print(f"shift_ps = {max(abs(value - clean) for value in values[1:]):.3f}")


BENCHES = {"convert": convert, "supply": supply, "ripple": ripple}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m sensor.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except reading.ReadingError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
