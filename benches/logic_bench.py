"""The controller's self-checking bench around the behavioural converter, in Icarus."""

import sys

from benches import logic


def main():
    folder = logic.run_folder("logic_bench")
    try:
        text = logic.simulate("chows_ctrl_tb", logic.ROOT / "tb" / "chows_ctrl_tb.sv", folder)
        failures, cases = logic.bench_summary(text)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"logic_bench: {error}")

    for line in text.splitlines():
        if line.startswith("miss: "):
            print(f"  {line}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")


if __name__ == "__main__":
    main()
