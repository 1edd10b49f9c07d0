"""Setup of dfxtp_2 at (0.01 ns, 0.01 ns), both edges, by the characterisation's search of a grid point; run from the
root of the tree under test, which comes first on the path, with the extracted netlist and a work folder."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from uglis import cells, characterise, config, kit  # noqa: E402
from uglis.bench import render  # noqa: E402
from uglis.measure.jobs import run_job  # noqa: E402
from uglis.ngspice import Engine  # noqa: E402

CELL = "sky130_fd_sc_hd__dfxtp_2"
CORNER = "tt_025C_1v80"
# each search starts from this centre (ns), about the written value of the committed library
CENTRES = {"rise": 0.072, "fall": 0.115}

netlist, folder = Path(sys.argv[1]), Path(sys.argv[2])
corner = config.corner(CORNER)
deck = render(CELL, corner, netlist, folder / "decks")
header_text = kit.header_text(kit.kit("sky130hd").liberty(CORNER))
engine = Engine(folder / "engine")
engine.source(str(deck.path))
figures = {}
for edge, centre in CENTRES.items():
    point = {**characterise.constraint_point(cells.cell(CELL), "D", "setup", edge), "related": 0.01,
             "constrained": 0.01, "centre": centre, "half_width": characterise.CHECK_HALF_WIDTH, "passfail": True}
    result = run_job(engine, characterise.job(deck, header_text, corner, "constraint", [point]))[0]
    figures[edge] = {key: result[key] for key in ("pushout", "passfail", "history", "runs")}
print(json.dumps(figures))
