"""The stock OpenROAD flow on the controller, with its violations and its worst slacks at the slow and fast corners."""

import os
import resource
import subprocess
import sys
from pathlib import Path

from benches import flow_report

ROOT = Path(__file__).resolve().parent.parent
REPORTS = Path("reports") / "ihp-sg13g2" / "chows_ctrl" / "base"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    status = subprocess.run([str(ROOT / "flow" / "flow.sh"), str(folder)], cwd=ROOT)
    if status.returncode != 0:
        sys.exit(f"flow: flow/flow.sh exited with {status.returncode}")

    try:
        figures = flow_report.summary(
            folder / REPORTS / "5_route_drc.rpt",
            [folder / f"timing_{corner}.rpt" for corner in flow_report.CORNERS],
        )
    except (OSError, ValueError) as error:
        sys.exit(f"flow: {error}")

    for corner in flow_report.CORNERS:
        print(f"  {corner}: setup slack {figures[f'setup_slack_{corner}_ns']:+.3f} ns, hold slack {figures[f'hold_slack_{corner}_ns']:+.3f} ns")
    print(f"  {figures['drc_markers']} routing DRC markers, {figures['antenna_violations']} antenna violations, "
          f"{figures['max_slew_violations']} slew, {figures['max_capacitance_violations']} capacitance "
          f"and {figures['max_fanout_violations']} fanout violations")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"  flow CPU time {(used.ru_utime + used.ru_stime) / 60:.1f} min")


if __name__ == "__main__":
    main()
