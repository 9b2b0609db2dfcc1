"""Macro sizes and classes of a LEF file (our cell LEF or a kit's)."""
import re
from pathlib import Path


def macros(path):
    """{name: (class, width um, height um)} of a LEF's macros."""
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.S | re.M):
        body = m.group(2)
        cls = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body, re.M)
        if size:
            out[m.group(1)] = (" ".join(cls.group(1).split()) if cls else "",
                               float(size.group(1)), float(size.group(2)))
    return out
