"""Writes the slack_*.rpt cases beside it: seq_corner_slack.rpt's format with made-up slacks."""
from pathlib import Path

HERE = Path(__file__).resolve().parent


def path(corner, check, slack):
    kind = "max" if check == "setup" else "min"
    status = "VIOLATED" if slack.startswith("-") else "MET"
    return f"""Startpoint: n_rst[1] (input port clocked by clk)
Endpoint: rst$_DFF_PP1_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.5004    0.5004   clock network delay (propagated)
          1.5070   data arrival time
-------------------------------------------------------------
             0.6920   data required time
            -1.5070   data arrival time
-------------------------------------------------------------
{slack:>17}   slack ({status})


"""


def report(values):
    text = ""
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            text += f"==== corner {corner} {check}\n"
            for slack in values[(corner, check)]:
                text += path(corner, check, slack)
    return text


def slacks(slow_setup, slow_hold, fast_setup, fast_hold):
    return {("slow", "setup"): slow_setup, ("slow", "hold"): slow_hold,
            ("fast", "setup"): fast_setup, ("fast", "hold"): fast_hold}


CASES = {
    "slack_slow_worse.rpt": slacks(["69990.1250"], ["0.2100"], ["69998.5000"], ["0.3300"]),
    "slack_fast_worse.rpt": slacks(["69998.5000"], ["0.3300"], ["69990.1250"], ["0.2100"]),
    "slack_negative_hold.rpt": slacks(["69995.0000"], ["0.1500"], ["69999.0000"], ["0.0900", "-0.0712"]),
    "slack_two_groups.rpt": slacks(["69997.7891", "69995.0234"], ["0.5820", "0.8150"],
                                   ["69999.1406", "69998.1797"], ["0.1261", "0.0943"]),
}


def main():
    for name, values in CASES.items():
        (HERE / name).write_text(report(values))

    # incomplete and garbled, from the first case
    good = report(CASES["slack_slow_worse.rpt"])
    broken = {
        "slack_missing_fast_hold.rpt": good[:good.index("==== corner fast hold")],
        "slack_garbled_number.rpt": good.replace("0.2100   slack (MET)", "0.21.00   slack (MET)"),
        "slack_no_paths.rpt": good.replace(path("slow", "hold", "0.2100"), "No paths found.\n\n"),
        "slack_sign_disagrees.rpt": good.replace("0.2100   slack (MET)", "0.2100   slack (VIOLATED)"),
        "slack_truncated_head.rpt": good[good.index("Path Group"):],
    }
    for name, text in broken.items():
        assert text != good, name
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
