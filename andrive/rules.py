import json
import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(ValueError):
    pass


def kit_root(kit=KIT, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise RuleError(f"kit {kit!r} not found under {root.parent} (no folder {root})")
    return root


class RuleTable:
    def __init__(self, values, source="table"):
        self.values = dict(values)
        self.source = source

    @classmethod
    def from_kit(cls, kit=KIT, pdk_root=None):
        path = kit_root(kit, pdk_root) / RULE_FILE
        return cls.from_file(path)

    @classmethod
    def from_file(cls, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"rule-value file {path} does not exist")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RuleError(f"rule-value file {path} is not JSON: {error}") from error
        if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
            raise RuleError(f"rule-value file {path} has no drc_rules table")
        return cls(data["drc_rules"], source=str(path))

    def __getitem__(self, name):
        if name not in self.values:
            raise RuleError(f"rule {name} is missing from {self.source}")
        value = self.values[name]
        # bool is an int in Python, and a rule of true or false is garbled
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} has no numeric value in {self.source}: {value!r}")
        if not math.isfinite(value) or value < 0:
            raise RuleError(f"rule {name} is not a finite value of zero or more in {self.source}: {value!r}")
        return float(value)

    def __contains__(self, name):
        return name in self.values
