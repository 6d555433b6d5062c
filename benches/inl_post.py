import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic.inl import main

main([str(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "inl_table.txt")])
