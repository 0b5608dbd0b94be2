"""YAML loading with YAML 1.2 floats: PyYAML (YAML 1.1) reads `1.0e9` as a string."""
import re
from pathlib import Path

import yaml


class Loader(yaml.SafeLoader):
    pass


Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"""^(?:[-+]?(?:[0-9][0-9_]*)\.[0-9_]*(?:[eE][-+]?[0-9]+)?
                |[-+]?(?:[0-9][0-9_]*)(?:[eE][-+]?[0-9]+)
                |\.[0-9_]+(?:[eE][-+]?[0-9]+)?
                |[-+]?\.(?:inf|Inf|INF)
                |\.(?:nan|NaN|NAN))$""", re.X),
    list("-+0123456789."))


def load(text: str):
    return yaml.load(text, Loader=Loader)


def load_file(path, what: str, hint: str = ""):
    """A project YAML file; a missing or unreadable one is a FlowError naming the file and what
    it should hold (and, where given, how to make it)."""
    from .errors import FlowError
    path = Path(path)
    try:
        return load(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: {what} is missing{hint}") from None
    except OSError as exc:
        raise FlowError(f"{path}: cannot read {what}: {exc}") from None
    except yaml.YAMLError as exc:
        raise FlowError(f"{path}: {what}: not valid YAML: {exc}") from None
