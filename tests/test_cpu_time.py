import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from cpu_time import TableError, group, read, table

HEADER = "pid,program,folder,cpu_s\n"


def test_groups_runs_samples_faults_and_the_rest():
    assert group("ngspice", "build/signoff/coolcolumn/spec/readout/tt") == ("readout", "tt")
    assert group("ngspice", "build/signoff/coolcolumn/spec/match/ss_cold_sample_12") == ("match", "ss_cold")
    assert group("ngspice", "build/signoff/coolcolumn/faults/fault_circuit/spec/aux/ff_cold") == ("aux (fault fault_circuit)", "ff_cold")
    assert group("python3", ".") == ("other (python3)", "-")


def test_table_known_answer(tmp_path):
    path = tmp_path / "cpu.csv"
    path.write_text(HEADER + "11,ngspice,b/spec/match/tt_sample_1,60\n12,ngspice,b/spec/match/tt_sample_2,30\n"
                    "13,ngspice,b/spec/readout/tt,120\n14,ngspice,b/spec/readout/ff_cold,240\n15,magic,b/cells/coa,6\n")
    text, total = table(read(path))
    assert total == pytest.approx(456)
    lines = text.splitlines()
    assert lines[0] == "| Bench | ff_cold | tt | - | all |"
    assert "| match |  | 1.50 |  | 1.50 |" in lines
    assert "| readout | 4.00 | 2.00 |  | 6.00 |" in lines
    assert "| other (magic) |  |  | 0.10 | 0.10 |" in lines
    assert lines[-1] == "| all | 4.00 | 3.50 | 0.10 | 7.60 |"


@pytest.mark.parametrize("text", ["", "pid,program\n1,ngspice\n", HEADER, HEADER + "1,ngspice,spec/a/tt\n",
                                  HEADER + "1,ngspice,spec/a/tt,x\n", HEADER + "1,ngspice,spec/a/tt,-3\n"])
def test_bad_tables_fail(tmp_path, text):
    path = tmp_path / "cpu.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        read(path)


def test_missing_table_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "cpu_time.py"), "table", str(tmp_path / "none.csv")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "missing file" in done.stderr


def test_an_exited_process_is_counted_once():
    from cpu_time import record
    seen = {}
    record(seen, 7, "ngspice", "spec/readout/tt", 100.0)
    record(seen, 7, "?", "spec/readout/tt", 101.5)
    record(seen, 8, "?", "spec/match/tt_sample_1", 3.0)
    record(seen, 8, "ngspice", "spec/match/tt_sample_1", 4.0)
    assert seen == {(7, "ngspice", "spec/readout/tt"): 101.5, (8, "ngspice", "spec/match/tt_sample_1"): 4.0}
