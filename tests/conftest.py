import pytest

from novum import sizing


@pytest.fixture(scope="session")
def asi_result():
    return sizing.size(sizing.ROOT / "pv" / "asi.toml")
