import dataclasses
import importlib
import json
import math
from pathlib import Path

import numpy as np

TAGS = ("class", "tuple", "ndarray", "numpy", "float", "path", "dict", "exception")

NON_FINITE = {"nan": math.nan, "inf": math.inf, "-inf": -math.inf}


class CodecError(ValueError):
    pass


def name_of(kind):
    return f"{kind.__module__}:{kind.__qualname__}"


def encode(value, text=lambda text: text):
    """value as plain JSON data, a dataclass as {"class": "module:QualName", field: value, ...} and each other
    type that JSON lacks as an object tagged by one of TAGS. text maps every string and path on the way."""
    def walk(item):
        if item is None or isinstance(item, bool):
            return item
        if isinstance(item, np.generic):
            return {"numpy": item.dtype.name, "value": walk(item.item())}
        if isinstance(item, int):
            return item
        if isinstance(item, float):
            if math.isfinite(item):
                return item
            return {"float": "nan" if math.isnan(item) else ("inf" if item > 0 else "-inf")}
        if isinstance(item, str):
            return text(item)
        if isinstance(item, Path):
            return {"path": text(str(item))}
        if isinstance(item, tuple):
            return {"tuple": [walk(member) for member in item]}
        if isinstance(item, list):
            return [walk(member) for member in item]
        if isinstance(item, np.ndarray):
            return {"ndarray": [walk(member) for member in item.ravel().tolist()], "dtype": item.dtype.name,
                    "shape": list(item.shape)}
        if isinstance(item, dict):
            if all(isinstance(key, str) and key not in TAGS for key in item):
                return {text(key): walk(member) for key, member in item.items()}
            return {"dict": [[walk(key), walk(member)] for key, member in item.items()]}
        if dataclasses.is_dataclass(item) and not isinstance(item, type):
            found = {"class": name_of(type(item))}
            for field in dataclasses.fields(item):
                found[field.name] = walk(getattr(item, field.name))
            return found
        if isinstance(item, BaseException):
            return {"exception": name_of(type(item)), "args": [walk(argument) for argument in item.args]}
        raise CodecError(f"cannot save a {type(item).__name__}: {item!r:.80}")

    return walk(value)


def resolve(name, classes):
    if name in classes:
        return classes[name]
    module, _, qualname = name.partition(":")
    if not module or not qualname:
        raise CodecError(f"'{name}' is not module:QualName")
    try:
        found = importlib.import_module(module)
        for part in qualname.split("."):
            found = getattr(found, part)
    except (ImportError, AttributeError) as error:
        raise CodecError(f"no class {name}: {error}") from None
    return found


def decode(data, classes=None):
    """The objects of encode's data. classes maps a saved module:QualName to the class to build in its place."""
    classes = classes or {}

    def tagged(item, tag, keys):
        if set(item) != {tag, *keys}:
            raise CodecError(f"a '{tag}' object holds {sorted(item)}, not {sorted({tag, *keys})}")

    def walk(item):
        if item is None or isinstance(item, (bool, int, float, str)):
            return item
        if isinstance(item, list):
            return [walk(member) for member in item]
        if not isinstance(item, dict):
            raise CodecError(f"unexpected {type(item).__name__} in the data")
        if "class" in item:
            return instance(item)
        if "tuple" in item:
            tagged(item, "tuple", ())
            return tuple(walk(member) for member in item["tuple"])
        if "path" in item:
            tagged(item, "path", ())
            return Path(item["path"])
        if "float" in item:
            tagged(item, "float", ())
            if item["float"] not in NON_FINITE:
                raise CodecError(f"'{item['float']}' is not nan, inf or -inf")
            return NON_FINITE[item["float"]]
        if "numpy" in item:
            tagged(item, "numpy", ("value",))
            return np.dtype(item["numpy"]).type(walk(item["value"]))
        if "ndarray" in item:
            tagged(item, "ndarray", ("dtype", "shape"))
            return np.array([walk(member) for member in item["ndarray"]], dtype=item["dtype"]).reshape(item["shape"])
        if "dict" in item:
            tagged(item, "dict", ())
            pairs = [walk(pair) for pair in item["dict"]]
            if not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
                raise CodecError("a 'dict' object must hold [key, value] pairs")
            return {key: member for key, member in pairs}
        if "exception" in item:
            tagged(item, "exception", ("args",))
            kind = resolve(item["exception"], classes)
            if not (isinstance(kind, type) and issubclass(kind, BaseException)):
                raise CodecError(f"{item['exception']} is not an exception")
            return kind(*walk(item["args"]))
        return {key: walk(member) for key, member in item.items()}

    def instance(item):
        kind = resolve(item["class"], classes)
        if not dataclasses.is_dataclass(kind):
            raise CodecError(f"{item['class']} is not a dataclass")
        names = [field.name for field in dataclasses.fields(kind)]
        saved = [key for key in item if key != "class"]
        if sorted(saved) != sorted(names):
            raise CodecError(f"{item['class']} has fields {', '.join(names)}, but the data holds {', '.join(saved)}")
        # every field as saved, without __init__ or __post_init__
        found = object.__new__(kind)
        for name in names:
            object.__setattr__(found, name, walk(item[name]))
        return found

    return walk(data)


def dump(value, path, text=lambda text: text):
    Path(path).write_text(json.dumps(encode(value, text), indent=1, allow_nan=False) + "\n")


def load(path, classes=None):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise CodecError(f"{path}: {error}") from None
    return decode(data, classes)
