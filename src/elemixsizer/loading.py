from pathlib import Path

import yaml
from pydantic import BaseModel, ConfigDict, ValidationError

from .errors import InputError


class Strict(BaseModel):
    model_config = ConfigDict(extra="forbid")


def read_yaml(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, "(file)", f"a readable YAML file ({error.strerror})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "(file)"
        raise InputError(path, where, "well-formed YAML") from None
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
        if first["type"] == "missing":
            expected = "a value (the key is missing)"
        elif first["type"] == "extra_forbidden":
            expected = "no such key"
        else:
            expected = first["msg"].removeprefix("Value error, ")
            if "input" in first and not isinstance(first["input"], (dict, list)):
                expected += f", got {first['input']!r}"
        raise InputError(path, key, expected) from None
