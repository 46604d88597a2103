import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.benches import POST, MeasureError, print_figures, run_folder, supply_voltage  # noqa: E402

if len(sys.argv) != 2 or sys.argv[1] not in POST:
    sys.exit(f"usage: post.py {'|'.join(POST)}")
try:
    figures, notes = POST[sys.argv[1]](run_folder(), supply_voltage())
except MeasureError as error:
    sys.exit(f"error: {error}")
print_figures(figures, notes)
