"""Case decks of tests/cases with parts of a bench put in at their marks, and the scripts under doc/benches."""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script(name, folder="doc/benches"):
    """The module FOLDER/NAME.py."""
    spec = importlib.util.spec_from_file_location(name, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def control_section(bench):
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", bench)
    return None if found is None else found.group(0)


def splice(case, parts, **params):
    """The case with each text of parts put in after its mark line, and some .param values replaced."""
    text = Path(case).read_text()
    for mark, part in parts.items():
        if mark not in text:
            raise ValueError(f"{case} lacks its splice mark {mark.strip()!r}")
        text = text.replace(mark, mark + part)
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"no parameter {name} in {case}"
    return text
