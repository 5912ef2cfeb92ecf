# ============================================================================
# conftest.py   fixtures shared by the bench tests
# ============================================================================
import pytest


@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    """A corner's header and cells as signoff hands them to a command bench."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable.lower()}.spice"
        path.write_text("* corner file\n")
        monkeypatch.setenv(variable, str(path))
    return tmp_path
