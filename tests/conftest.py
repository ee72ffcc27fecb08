import os

import pytest


def jobs() -> int:
    return max(1, int(os.environ.get("AMRAIL_JOBS", os.cpu_count() or 2)))


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("amrail")
