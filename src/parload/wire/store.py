import json
import math
import pathlib
import re
import sqlite3

KEY = re.compile(r"^[0-9a-f]{64}$")

SCHEMA = """
create table if not exists structures (
    key text primary key,
    deck text not null,
    caps_ff text not null,
    versions text not null
)
"""


def encode_caps(caps_ff: dict) -> str:
    if not isinstance(caps_ff, dict) or not caps_ff:
        raise ValueError("a stored structure needs at least one capacitance")
    for name, value in caps_ff.items():
        if not isinstance(name, str) or ":" not in name:
            raise ValueError(f"capacitance name {name!r} is not a node pair")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"capacitance {name} = {value!r} fF is not a positive number")
    return json.dumps(caps_ff, sort_keys=True, allow_nan=False)


def encode_versions(versions: dict) -> str:
    if not isinstance(versions, dict) or not versions:
        raise ValueError("a stored structure needs its tool versions")
    for name, value in versions.items():
        if not isinstance(value, str) or not value:
            raise ValueError(f"tool version {name} = {value!r} is not a version string")
    return json.dumps(versions, sort_keys=True)


class Store:
    def __init__(self, path: pathlib.Path):
        self.path = pathlib.Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)

        # autocommit mode, so that put_batch owns its transaction explicitly
        self.connection = sqlite3.connect(self.path, isolation_level=None)
        self.connection.execute(SCHEMA)

    def close(self):
        self.connection.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def __contains__(self, key) -> bool:
        row = self.connection.execute("select 1 from structures where key = ?", (key,)).fetchone()
        return row is not None

    def __len__(self) -> int:
        return self.connection.execute("select count(*) from structures").fetchone()[0]

    def get(self, key: str) -> dict | None:
        row = self.connection.execute(
            "select deck, caps_ff, versions from structures where key = ?", (key,)
        ).fetchone()
        if row is None:
            return None
        deck, caps, versions = row
        return {"caps_ff": json.loads(caps), "versions": json.loads(versions), "deck": deck}

    def put_batch(self, rows: list[tuple[str, str, dict, dict]], before_commit=None):
        """Write every row or none. before_commit, if given, is called inside the transaction."""
        connection = self.connection
        connection.execute("begin immediate")
        try:
            for key, deck, caps_ff, versions in rows:
                if not isinstance(key, str) or not KEY.match(key):
                    raise ValueError(f"store key {key!r} is not a sha256 hex digest")
                if not isinstance(deck, str) or not deck.strip():
                    raise ValueError(f"store row {key} has no deck")
                connection.execute(
                    "insert into structures (key, deck, caps_ff, versions) values (?, ?, ?, ?)",
                    (key, deck, encode_caps(caps_ff), encode_versions(versions)),
                )
            if before_commit is not None:
                before_commit()
        except BaseException:
            connection.execute("rollback")
            raise
        connection.execute("commit")
