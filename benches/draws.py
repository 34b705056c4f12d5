"""Mismatch draws of the comparator's kit devices in a deck, as ngspice's show prints them."""

import re
import subprocess
from pathlib import Path

# kit subcircuit: (device inside it, parameters that carry its draw)
KIT_DEVICES = {
    "sg13_lv_nmos": ("n.{path}.nsg13_lv_nmos", ("w", "l", "delvto", "factuo")),
    "sg13_lv_pmos": ("n.{path}.nsg13_lv_pmos", ("w", "l", "delvto", "factuo")),
    "rppd": ("n.{path}.nr1", ("w", "l", "nsmm_rsh", "nsmm_w", "nsmm_l")),
    "cap_cmim": ("c.{path}.c1", ("w", "l", "scale")),
}
CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE | re.MULTILINE)
MARK = "drawn"
SHOWN = re.compile(r"^\s*(\w+)\s+(\S+)\s*$")


def subcircuit(text, name):
    """The lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{name}\b.*?$(.*?)^\s*\.ends\b", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(1).splitlines()


def kit_devices(text, name="comparator"):
    """Instance name and kit subcircuit of every kit device that draws mismatch in a subcircuit."""
    found = []
    for line in subcircuit(text, name):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in reversed(words) if "=" not in word), "").lower()
        if model in KIT_DEVICES:
            found.append((words[0].lower(), model))
    if not found:
        raise ValueError(f"subcircuit {name} holds no kit device that draws mismatch")
    return found


def show_commands(instance, devices):
    """One show command a device of the instance, with the parameters that carry its draw.

    show cuts long device names short in its table, so each device is named by an echo first.
    """
    commands = []
    for name, model in devices:
        pattern, parameters = KIT_DEVICES[model]
        device = pattern.format(path=f"{instance}.{name}")
        commands += [f"echo {MARK} {device}", f"show {device} : {' '.join(parameters)}"]
    return commands


def read_shown(text):
    """{device: {parameter: value}} from show's output; a device named twice or a garbled value fails."""
    shown, device = {}, None
    for line in text.splitlines():
        match = SHOWN.match(line)
        if not match:
            continue
        key, value = match.group(1).lower(), match.group(2)
        if key == MARK:
            if value in shown:
                raise ValueError(f"{value} was shown twice")
            device = value
            shown[device] = {}
        elif key in ("device", "model") or device is None:
            continue
        else:
            try:
                shown[device][key] = float(value)
            except ValueError:
                raise ValueError(f"{device}: {key} reads {value!r}") from None
    return shown


def with_commands(deck_text, commands):
    """The deck with its own control blocks taken out and the commands put in their place."""
    text = CONTROL.sub("", deck_text)
    block = "\n".join([".control", *commands, ".endc", ".end"]) + "\n"
    if not END.search(text):
        raise ValueError("the deck has no .end")
    return END.sub(lambda _: block, text, count=1)


def draws(deck_text, instance, devices, folder):
    """The draws of every listed device of one instance in a deck, read back by ngspice's show.

    The deck's netlist alone decides the draws, so its own analyses are left out. A device
    that show does not find, or a parameter that it does not print, fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "draws.sp"
    deck.write_text(with_commands(deck_text, show_commands(instance, devices)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "draws.log").write_text(done.stdout + done.stderr)
    shown = read_shown(done.stdout)
    wanted = {}
    for name, model in devices:
        pattern, parameters = KIT_DEVICES[model]
        device = pattern.format(path=f"{instance}.{name}")
        if device not in shown:
            raise ValueError(f"ngspice showed no {device}; see {folder / 'draws.log'}")
        missing = [parameter for parameter in parameters if parameter not in shown[device]]
        if missing:
            raise ValueError(f"ngspice showed no {', '.join(missing)} of {device}")
        wanted[name] = {parameter: shown[device][parameter] for parameter in parameters}
    return wanted


def differences(first, second):
    """Devices whose draws differ between two readings, with both values."""
    found = []
    for name in sorted(first.keys() | second.keys()):
        if name not in first or name not in second:
            found.append(f"{name} is in one reading only")
            continue
        for parameter, value in first[name].items():
            other = second[name].get(parameter)
            if other != value:
                found.append(f"{name} {parameter}: {value:.6g} against {other}")
    return found
