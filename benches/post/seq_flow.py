import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.figures import main
from measure.flow import measure

if __name__ == "__main__":
    sys.exit(main(measure, "seq_flow"))
