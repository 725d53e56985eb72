import re
from pathlib import Path

import yaml
from pydantic import BaseModel, ConfigDict, ValidationError

from .errors import InputError


class FieldProblem(ValueError):
    """A rule across fields, raised with the key that it names."""

    def __init__(self, key, expected):
        super().__init__(expected)
        self.key = key
        self.expected = expected


class Strict(BaseModel):
    # a string or a bool where a number belongs is refused, never converted
    model_config = ConfigDict(extra="forbid", strict=True)


class RepeatedKey(yaml.MarkedYAMLError):
    pass


class Loader(yaml.SafeLoader):
    """PyYAML's safe loader, refusing a repeated key and reading 1e9 as a number."""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            if key in seen:
                raise RepeatedKey(problem=f"a key given once ({key!r} is repeated)", problem_mark=key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep=deep)


# YAML 1.1 takes 1e9 without a dot for a string
Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*(?:\.[0-9_]*)?|\.[0-9_]+)[eE][-+]?[0-9]+$"),
    list("-+0123456789."))


def read_yaml(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise InputError(path, "(file)", f"a readable YAML file ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise InputError(path, f"byte {error.start}", "UTF-8 text") from None
    try:
        data = yaml.load(text, Loader=Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "(file)"
        expected = error.problem if isinstance(error, RepeatedKey) else "well-formed YAML"
        raise InputError(path, where, expected) from None
    if not isinstance(data, dict):
        raise InputError(path, "(top)", "a mapping of keys")
    return data


def validate(model, data, path):
    """Builds a pydantic model, turning its first complaint into one InputError line."""
    try:
        return model.model_validate(data)
    except ValidationError as error:
        first = error.errors()[0]
        key = ".".join(str(part) for part in first["loc"]) or "(top)"
        problem = first.get("ctx", {}).get("error")
        if isinstance(problem, FieldProblem):
            key = ".".join(part for part in (key.removesuffix("(top)"), problem.key) if part)
            raise InputError(path, key, problem.expected) from None
        if first["type"] == "missing":
            expected = "a value (the key is missing)"
        elif first["type"] == "extra_forbidden":
            expected = "no such key"
        else:
            expected = first["msg"].removeprefix("Value error, ")
            if "input" in first and not isinstance(first["input"], (dict, list)):
                expected += f", got {first['input']!r}"
        raise InputError(path, key, expected) from None
