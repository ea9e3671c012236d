import pytest

from parload.pending import PendingError, accuracy_rows, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_plan_rows_are_read(tmp_path):
    rows = read_pending(write(tmp_path, "# unmet\nplan:0.2:solver  the MNA solver is not built yet\n\nparload:spec:x  tool: reason\n"))
    assert [row.key for row in rows] == ["plan:0.2:solver", "parload:spec:x"]
    assert rows[0].reason == "the MNA solver is not built yet"
    assert accuracy_rows(rows) == []


@pytest.mark.parametrize("key", [
    "parload:spec:met1_holdout_worst",
    "plan:0.1:held-out",
    "parload:reference",
    "plan:0.3:kit_median",
    "parload:spec:paths",
])
def test_accuracy_rows_are_found(tmp_path, key):
    rows = read_pending(write(tmp_path, f"plan:0.2:solver  not built\n{key}  missed by 0.4%\n"))
    assert [row.key for row in accuracy_rows(rows)] == [key]


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")


@pytest.mark.parametrize("text", ["plan:0.2:solver\n", "solver  no colon in the key\n", "plan:a  one\nplan:a  two\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(PendingError):
        read_pending(write(tmp_path, text))


def test_printing_fails_on_an_accuracy_row(tmp_path, capsys):
    from parload.cli import main

    assert main(["pending", "--path", str(write(tmp_path, "plan:0.2:solver  not built\n"))]) == 0
    assert main(["pending", "--path", str(write(tmp_path, "parload:spec:met1_holdout_worst  missed\n"))]) == 1
    assert "accuracy row" in capsys.readouterr().err
