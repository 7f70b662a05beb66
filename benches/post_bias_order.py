"""Peak full-scale current of the bias block fed in the orders of the bias_order bench, each event against the
level it settles to.

Usage: post_bias_order.py FILE SECOND_S. The first event (VBC late) counts from the start of the run to
SECOND_S, the start of the brown-out; the second (VBC slow) from SECOND_S to the end.
"""

import os
import sys

from measure import read_table, run
from post_powercycle import event_figures


def main(name, second):
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), ["time", "i(vcell)"])
    time, full_scale = table["time"], table["i(vcell)"]
    late_ratio, late_settle, _ = event_figures(time, full_scale, time[0], float(second))
    slow_ratio, _, final = event_figures(time, full_scale, float(second), time[-1])
    return {"late_vbc_peak_ratio": late_ratio, "slow_vbc_peak_ratio": slow_ratio,
            "late_vbc_settle_us": late_settle * 1e6, "ifs_final_ua": final * 1e6}


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: post_bias_order.py FILE SECOND_S", file=sys.stderr)
        sys.exit(2)
    run(main, *sys.argv[1:])
