import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from sat_margin import margins  # noqa: E402

log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
for margin, name in sorted(margins(log.read_text(errors="replace"))):
    device = name.split(".")[2] if name.count(".") >= 3 else name
    if "xpair" in name:
        device = name.split(".")[3]
    print(f"sat_{device}_mv = {margin * 1e3:.3f}")
