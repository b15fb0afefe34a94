"""Fixtures shared by the bench tests"""

import pytest

from idac8.__main__ import main


@pytest.fixture
def post(monkeypatch, capsys):
    """Run one post choice on a folder and return its exit status and printed figures."""
    def run(bench, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = main(["post", bench])
        found = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            found[name] = float(value)
        return status, found
    return run


@pytest.fixture
def garble():
    """Replace one line of a written run."""
    def run(path, index, text):
        lines = path.read_text().splitlines()
        lines[index] = text
        path.write_text("\n".join(lines) + "\n")
    return run
