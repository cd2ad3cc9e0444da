import json
import os
import re
from functools import cached_property
from pathlib import Path

KITS = {"ihp-sg13g2": {"technology": "sg13g2", "library": "SG13_dev"}}


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name}: lucprim supports {', '.join(sorted(KITS))}")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: it must name the folder that holds the process kits")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under PDK_ROOT ({root})")
        self.technology = KITS[name]["technology"]
        self.library = KITS[name]["library"]
        self.klayout_path = self.root / "libs.tech" / "klayout"

    @cached_property
    def layers(self):
        """Layer name and purpose, as 'Metal1.drawing', to (layer, datatype), from the kit's layer properties."""
        path = self.klayout_path / "tech" / f"{self.technology}.lyp"
        try:
            text = path.read_text()
        except OSError as error:
            raise KitError(f"cannot read the kit's layer properties: {error}") from None
        table = {}
        for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
            name = re.search(r"<name>([^<]+)</name>", block)
            source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
            if name and source:
                table.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
        if "Metal1.drawing" not in table:
            raise KitError(f"no Metal1 layer in {path}")
        return table

    @cached_property
    def rules(self):
        """The kit's technology parameters (design rules in um), as its PCells read them."""
        path = self.klayout_path / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        try:
            return json.loads(path.read_text())["techParams"]
        except (OSError, ValueError, KeyError) as error:
            raise KitError(f"cannot read the kit's technology parameters: {error}") from None

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"the kit has no layer {key}") from None

    def rule(self, key):
        try:
            return float(self.rules[key])
        except KeyError:
            raise KitError(f"the kit has no rule {key}") from None
        except ValueError:
            raise KitError(f"the kit's rule {key} is not a number: {self.rules[key]}") from None
