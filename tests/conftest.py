# Shared test set-up

import pytest


@pytest.fixture(scope="session", autouse=True)
def device_cache(tmp_path_factory):
    """Generate each kit device once for the whole session, as the layout tests draw the same ones many times."""
    folder = tmp_path_factory.mktemp("devices")
    patcher = pytest.MonkeyPatch()
    patcher.setenv("TEKAL_DEVICE_CACHE", str(folder))
    yield folder
    patcher.undo()
