"""Controller outputs left unknown after power-up reset and after resets in a conversion, in Icarus."""

import sys

from benches import logic


def main():
    folder = logic.run_folder("logic_reset")
    try:
        text = logic.simulate("chows_ctrl_reset_tb", logic.ROOT / "tb" / "chows_ctrl_reset_tb.sv", folder)
        unknown, resets = logic.reset_summary(text)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"logic_reset: {error}")

    for line in text.splitlines():
        if line.startswith("unknown: "):
            print(f"  {line}")
    print(f"unknown_outputs = {unknown}")
    print(f"resets = {resets}")


if __name__ == "__main__":
    main()
