"""What a generator returns: the drawn cell, its subcircuit and its row description."""

import json
from pathlib import Path


class Generated:
    def __init__(self, name, drawing, spice, rows, ports):
        self.name = name
        self.drawing = drawing
        self.spice = spice
        self.rows = rows
        self.ports = ports

    @property
    def cell(self):
        return self.drawing.cell

    @property
    def layout(self):
        return self.drawing.layout

    def write(self, outdir):
        """Write build/gds/NAME.gds with NAME.rows.json beside it, and build/spice/NAME.spice."""
        outdir = Path(outdir)
        gds = outdir / "gds"
        spice = outdir / "spice"
        gds.mkdir(parents=True, exist_ok=True)
        spice.mkdir(parents=True, exist_ok=True)
        self.drawing.write(gds / f"{self.name}.gds")
        (gds / f"{self.name}.rows.json").write_text(json.dumps(self.rows, indent=1) + "\n")
        (spice / f"{self.name}.spice").write_text(self.spice)
        return gds / f"{self.name}.gds"
