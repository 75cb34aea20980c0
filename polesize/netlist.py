"""SPICE and Tcl views of a sizes file."""

import os
import tempfile
from pathlib import Path


class NetlistError(Exception):
    pass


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


def _replace_all(texts):
    # every view goes to a temporary file beside its target first, and an earlier view is put back when a later
    # one cannot be moved into place, so a failure leaves both views as they were
    staged = {}
    try:
        for path, text in texts.items():
            if path.is_dir():
                raise IsADirectoryError(21, "a folder, not a file", str(path))
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            staged[path] = Path(name)
        before = {path: path.read_bytes() if path.exists() else None for path in texts}
        moved = []
        try:
            for path, temporary in staged.items():
                os.replace(temporary, path)
                moved.append(path)
        except OSError:
            for path in moved:
                if before[path] is None:
                    path.unlink()
                else:
                    path.write_bytes(before[path])
            raise
    except OSError as error:
        raise NetlistError(f"cannot write {error.filename or 'a view'}: {error.strerror or error}; "
                           "neither view was written") from None
    finally:
        for temporary in staged.values():
            temporary.unlink(missing_ok=True)


def write(sizes, spice_path, tcl_path):
    source = Path(sizes.path).as_posix()
    texts = {Path(spice_path): spice(sizes, source), Path(tcl_path): tcl(sizes, source)}
    if len(texts) < 2:
        raise NetlistError(f"the SPICE and Tcl views both name {spice_path}")
    _replace_all(texts)
    return list(texts)
