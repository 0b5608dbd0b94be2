"""zaslimlna: inductor-free sub-GHz LNA rivals on sky130A."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RUNS = ROOT / "runs"
