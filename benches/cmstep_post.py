"""Overshoot of each loop's closed-loop step, from the cmstep deck's transients."""
import os
import sys
from pathlib import Path

from majlad.measure import read_wrdata, step_onsets, step_overshoot

CODES = (0, 16, 31)

# columns of the deck's files: the responses, then the current of each loop's step. The servo's step
# (loop 8) has a run and a file of its own.
RESPONSES = ("x1", "x2", "x3", "x4", "x5", "ys", "replica", "vtune")
SERVO_RESPONSES = ("replica", "vtune")
SERVO = 8

# what each loop's step is judged on. The replica cmfb and the servo move each other, so the other
# one's response is printed too; it is a disturbance, which rises with the step and is pulled back to
# a smaller final value, so its peak over that value says nothing of either loop's damping.
JUDGED = {1: "x1", 2: "x2", 3: "x3", 4: "x4", 5: "x5", 6: "ys", 7: "replica", 8: "vtune"}
COUPLED = {7: "vtune", 8: "replica"}

# The servo's step goes into vtune, the error amplifier's output and the loop's dominant pole, so
# vtune's response carries a zero at the loop's second pole and peaks even where the margin is
# large. Its overshoot is printed on its own; the common-mode loops' figure leaves it out.
COMMON_MODE_LOOPS = range(1, SERVO)


def steps(path, names, loops):
    time_s, columns = read_wrdata(path, len(names) + len(loops), single_scale=True)
    responses = dict(zip(names, columns[:len(names)]))
    onsets = []
    for loop, current in zip(loops, columns[len(names):]):
        found = step_onsets(time_s, current, current.max() / 2) if current.max() > 0 else []
        if len(found) != 1:
            raise ValueError(f"{path}: loop {loop}'s current steps {len(found)} times, not once")
        onsets.append(found[0])
    if onsets != sorted(onsets):
        raise ValueError(f"{path}: the loops' steps are not in order")
    # each window stops just short of the next step, which moves the pair's other loop at once
    ends = onsets[1:] + [float(time_s[-1])]
    for loop, start, end in zip(loops, onsets, ends):
        stop = start + 0.99 * (end - start)
        judged = step_overshoot(time_s, responses[JUDGED[loop]], start, stop)
        coupled = None
        if loop in COUPLED:
            # only printed: a disturbance under 10 uV (the servo's step barely reaches the replica at
            # fast, code 0) gives no figure, and its reason is printed in place of one
            try:
                coupled = step_overshoot(time_s, responses[COUPLED[loop]], start, stop)
            except ValueError as error:
                coupled = str(error)
        yield loop, judged, coupled


def figures(folder):
    lines = []
    worst = None
    servo = None
    for code in CODES:
        runs = [steps(folder / f"cmstep_{code}", RESPONSES, range(1, SERVO)),
                steps(folder / f"cmstep_servo_{code}", SERVO_RESPONSES, [SERVO])]
        for loop, step, coupled in (found for run in runs for found in run):
            lines.append(f"code {code} loop {loop}: {JUDGED[loop]} moves {step.change * 1e3:.3f} mV, "
                         f"peak {step.peak * 1e3:.3f} mV, overshoot {step.overshoot_pct:.2f} %")
            if isinstance(coupled, str):
                lines.append(f"code {code} loop {loop}: {COUPLED[loop]} with it gives no figure: {coupled}")
            elif coupled is not None:
                lines.append(f"code {code} loop {loop}: {COUPLED[loop]} with it moves "
                             f"{coupled.change * 1e3:.3f} mV, peak {coupled.peak * 1e3:.3f} mV")
            if loop in COMMON_MODE_LOOPS:
                worst = step.overshoot_pct if worst is None else max(worst, step.overshoot_pct)
            else:
                servo = step.overshoot_pct if servo is None else max(servo, step.overshoot_pct)
    return lines, {"overshoot_max_pct": worst, "servo_overshoot_pct": servo}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmstep_post.py: SIGNOFF_DIR is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        lines, values = figures(Path(folder))
    except ValueError as error:
        print(f"cmstep_post.py: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
