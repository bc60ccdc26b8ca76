import re
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

from andrive.layout.rules import KIT, RuleError, kit_root

LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
SOURCE = re.compile(r"^\s*(\d+)\s*/\s*(\d+)\s*(@\d+)?\s*$")


def read(path):
    """{layer name: (GDS layer, datatype)} from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layer file {path} does not exist")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise RuleError(f"layer file {path} is not XML: {error}") from error
    if root.tag != "layer-properties":
        raise RuleError(f"{path} is not a KLayout layer properties file")
    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = entry.findtext("source")
        if not name or source is None:
            continue
        match = SOURCE.match(source)
        if not match:
            raise RuleError(f"layer {name} of {path} has no GDS layer and datatype: {source!r}")
        number = (int(match.group(1)), int(match.group(2)))
        if table.setdefault(name, number) != number:
            raise RuleError(f"layer {name} of {path} is given as {table[name]} and as {number}")
    if not table:
        raise RuleError(f"layer file {path} names no layer")
    return table


@lru_cache(maxsize=None)
def kit_table(kit=KIT, pdk_root=None):
    return read(kit_root(kit, pdk_root) / LAYER_FILE)


def numbers(names, table):
    missing = [name for name in names if name not in table]
    if missing:
        raise RuleError(f"the kit's layer file has no layer {', '.join(missing)}")
    return {name: table[name] for name in names}
