import sys
from pathlib import Path

# The post scripts import their neighbours by bare name, as they do when signoff runs them.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb" / "post"))
sys.modules.pop("wave", None)
