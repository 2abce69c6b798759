"""Write a copy of the tech file without one required value (CELL_HEIGHT)."""
import re
import sys
from pathlib import Path

src, dst = Path(sys.argv[1]), Path(sys.argv[2])
text = src.read_text()
text, n = re.subn(r"^CELL_HEIGHT\s*=.*$", "# CELL_HEIGHT removed by the test case", text, flags=re.M)
assert n == 1
dst.write_text(text)
