"""SPICE and Tcl views of a sizes file."""

from pathlib import Path


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def spice(sizes, source):
    lines = [
        f"* written by polesize netlist from {source}; edit the sizes file, not this one",
        f".subckt {sizes.block} {' '.join(sizes.ports)}",
    ]
    for device in sizes.devices:
        if device.model == "mim":
            pins = f"{device.pins['top']} {device.pins['bottom']}"
            lines.append(f"X{device.name} {pins} {device.kit_model} w={_number(device.w)} l={_number(device.l)} m=1")
        else:
            pins = " ".join(device.pins[pin] for pin in ("d", "g", "s", "b"))
            lines.append(f"X{device.name} {pins} {device.kit_model} w={_number(device.w)} l={_number(device.l)} "
                         f"nf=1 m={device.fingers}")
    lines += [".ends", ""]
    return "\n".join(lines)


def tcl(sizes, source):
    lines = [
        f"# written by polesize netlist from {source}; edit the sizes file, not this one",
        f"set block {sizes.block}",
        f"set ports {{{' '.join(sizes.ports)}}}",
        f"set unit_w {{nfet {_number(sizes.unit['nfet_w'])} pfet {_number(sizes.unit['pfet_w'])}}}",
        "set devices {",
    ]
    for device in sizes.devices:
        pins = " ".join(f"{pin} {net}" for pin, net in device.pins.items())
        lines.append(f"    {{name {device.name} model {device.model} w {_number(device.w)} l {_number(device.l)} "
                     f"fingers {device.fingers} pins {{{pins}}}}}")
    lines += ["}", ""]
    return "\n".join(lines)


def write(sizes, spice_path, tcl_path):
    source = Path(sizes.path).as_posix()
    texts = {Path(spice_path): spice(sizes, source), Path(tcl_path): tcl(sizes, source)}
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)
