"""The JSON files the report writers read, read so that missing or garbled data fails closed.

A report never renders a missing figure as `?`, `-`, `0` or an empty cell, and never drops its
row: every read goes through `read_json`, which returns the file's object as a `Doc`. A key that
is absent or null, a number that is text, an index past the end is a FlowError naming the file
and the key path (e.g. `build/lna_fb/gate_res.json: devices.MN.styles.hrhc.squares.ohm is
missing`). Where a value is absent by design the writer says why, from the data that says so.
"""
import json
from collections.abc import Mapping, Sequence
from pathlib import Path

from .errors import FlowError


def read_json(path: Path, what: str) -> "Doc":
    """A JSON object the flow made; a missing, unreadable or truncated file is a FlowError
    naming it and what it should hold."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: {what} is missing") from None
    except OSError as exc:
        raise FlowError(f"{path}: cannot read {what}: {exc}") from None
    try:
        data = json.loads(text)
    except ValueError as exc:
        raise FlowError(f"{path}: {what}: not valid JSON ({exc})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: {what}: not a JSON object")
    return Doc(data, path)


def _at(at: str, key) -> str:
    if isinstance(key, int):
        return f"{at}[{key}]"
    return f"{at}.{key}" if at else str(key)


def _wrap(value, path: Path, at: str):
    if isinstance(value, dict):
        return Doc(value, path, at)
    if isinstance(value, list):
        return Seq(value, path, at)
    if isinstance(value, str):
        return Text(value, path, at)
    return value


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class Doc(Mapping):
    """A JSON object of `path`, at key path `at`. `d[key]` is the value (objects, lists and text
    wrapped in turn); an absent or null key is a FlowError. `maybe` reads a key that may be null
    by design, `num` a number printed without a format, `flag` a true/false."""

    def __init__(self, data: dict, path: Path, at: str = ""):
        self._data, self.path, self.at = data, Path(path), at

    def where(self, key=None) -> str:
        return self.at if key is None else _at(self.at, key)

    def fail(self, key, what: str) -> FlowError:
        return FlowError(f"{self.path}: {self.where(key)} {what}")

    def __getitem__(self, key):
        if key not in self._data:
            raise self.fail(key, "is missing")
        if self._data[key] is None:
            raise self.fail(key, "is null")
        return _wrap(self._data[key], self.path, self.where(key))

    def maybe(self, key):
        """The value, or None where the file holds null by design (the key itself must be there)."""
        if key not in self._data:
            raise self.fail(key, "is missing")
        v = self._data[key]
        return None if v is None else _wrap(v, self.path, self.where(key))

    def num(self, key):
        v = self[key]
        if not _is_number(v):
            raise self.fail(key, f"is not a number ({self._data[key]!r})")
        return v

    def obj(self, key) -> "Doc":
        v = self[key]
        if not isinstance(v, Doc):
            raise self.fail(key, f"is not an object ({self._data[key]!r})")
        return v

    def seq(self, key) -> "Seq":
        v = self[key]
        if not isinstance(v, Seq):
            raise self.fail(key, f"is not a list ({self._data[key]!r})")
        return v

    def flag(self, key) -> bool:
        v = self[key]
        if not isinstance(v, bool):
            raise self.fail(key, f"is not true or false ({self._data[key]!r})")
        return v

    def __contains__(self, key) -> bool:
        return key in self._data

    def __iter__(self):
        return iter(self._data)

    def __len__(self) -> int:
        return len(self._data)

    def get(self, key, default=None):
        raise TypeError("Doc.get: a report reads a key it needs with [], a null one with maybe()")

    def find(self, key: str, what: str, match) -> "Doc":
        """The first object of list `key` for which match(obj) holds; none is a FlowError."""
        for x in self[key]:
            if match(x):
                return x
        raise self.fail(key, f"has no entry for {what}")


class Seq(Sequence):
    """A JSON list of `path` at `at`: objects, lists and text wrapped; null stays None (a list
    holds null by design: a NaN sample, a search point that has none)."""

    def __init__(self, data: list, path: Path, at: str):
        self._data, self.path, self.at = data, Path(path), at

    def __getitem__(self, i):
        if isinstance(i, slice):
            return [self[k] for k in range(*i.indices(len(self._data)))]
        try:
            v = self._data[i]
        except IndexError:
            raise FlowError(f"{self.path}: {_at(self.at, i)} is missing "
                            f"({self.at} has {len(self._data)} entries)") from None
        return _wrap(v, self.path, _at(self.at, i if i >= 0 else len(self._data) + i))

    def __len__(self) -> int:
        return len(self._data)

    def __iter__(self):
        return (self[i] for i in range(len(self._data)))

    def numbers(self, null_ok: bool = True) -> list:
        """The entries, each a number (or null, where null_ok: a NaN sample); anything else is
        a FlowError."""
        for i, v in enumerate(self._data):
            if v is None and not null_ok:
                raise FlowError(f"{self.path}: {_at(self.at, i)} is null")
            if v is not None and not _is_number(v):
                raise FlowError(f"{self.path}: {_at(self.at, i)} is not a number ({v!r})")
        return list(self._data)


class Text(str):
    """Text read from a JSON file; used as a number it is a FlowError naming file and key."""

    def __new__(cls, value: str, path: Path, at: str):
        obj = super().__new__(cls, value)
        obj.path, obj.at = path, at
        return obj

    def _nan(self, *_):
        raise FlowError(f"{self.path}: {self.at} is not a number ({str(self)!r})")

    def __format__(self, spec: str) -> str:
        if spec and spec[-1] in "bcdoxXeEfFgGn%":
            self._nan()
        return super().__format__(spec)

    def __add__(self, other):
        return super().__add__(other) if isinstance(other, str) else self._nan()

    def __radd__(self, other):
        return other + str(self) if isinstance(other, str) else self._nan()

    def __lt__(self, other):
        return str.__lt__(self, other) if isinstance(other, str) else self._nan()

    def __le__(self, other):
        return str.__le__(self, other) if isinstance(other, str) else self._nan()

    def __gt__(self, other):
        return str.__gt__(self, other) if isinstance(other, str) else self._nan()

    def __ge__(self, other):
        return str.__ge__(self, other) if isinstance(other, str) else self._nan()

    __hash__ = str.__hash__
    __mul__ = __rmul__ = __sub__ = __rsub__ = __truediv__ = __rtruediv__ = _nan
    __pow__ = __rpow__ = __neg__ = __pos__ = __abs__ = __float__ = __int__ = __round__ = _nan
