import pytest

from cases.make_cases import NOTE, twotone_pair, write_record


@pytest.fixture(scope="session")
def twotone_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone")
    for name, record in zip(("twotone_p0.txt", "twotone_p180.txt"), twotone_pair()):
        write_record(folder / name, record, NOTE)
    return folder
