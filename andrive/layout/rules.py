import json
import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(ValueError):
    pass


def kit_root(kit=KIT, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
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
            data = json.loads(path.read_bytes())
        except OSError as error:
            raise RuleError(f"rule-value file {path} cannot be read: {error}") from error
        except ValueError as error:
            # JSONDecodeError, and UnicodeDecodeError for bytes in no Unicode encoding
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
        try:
            number = float(value)
        except OverflowError:
            number = math.inf  # an integer too large for a float
        if not math.isfinite(number) or number < 0:
            raise RuleError(f"rule {name} is not a finite value of zero or more in {self.source}: {value!r}")
        return number

    def replaced(self, **changes):
        """A copy of the table with the given rules set to other values (the values are checked on reading)."""
        values = dict(self.values)
        values.update(changes)
        return RuleTable(values, source=f"{self.source} with {', '.join(sorted(changes))} changed")

    def __contains__(self, name):
        return name in self.values
