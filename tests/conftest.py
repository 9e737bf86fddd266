import pytest

from cases import decks
from nepta import ngspice


@pytest.fixture(scope="session")
def rc_run(tmp_path_factory):
    """Folder holding the RC deck's raw files, both formats, and its log."""
    folder = tmp_path_factory.mktemp("rc")
    log = ngspice.run(decks.RC_DECK, folder, "rc", timeout_s=60)
    return folder, log
