import ast
import errno
import hashlib
import json
import os
import re
import shutil
import tempfile
import uuid
from dataclasses import dataclass, field
from pathlib import Path, PurePosixPath

from fimra import FimraError

PACKAGE = Path(__file__).resolve().parent

# raise when the key or the manifest changes its meaning, so that old entries miss
FORMAT = 1

MANIFEST = "cache-manifest.json"

# a lost rename race is followed by a check of the winner's entry, and a damaged winner by another build
ATTEMPTS = 3

STAGE_NAME = re.compile(r"[a-z][a-z0-9_]*")


class CacheError(FimraError):
    pass


@dataclass(frozen=True)
class Entry:
    folder: Path
    key: str
    hit: bool


@dataclass
class Tally:
    """Hits, misses and refused entries of each stage in this process."""

    stages: dict = field(default_factory=dict)

    def add(self, stage, outcome):
        counts = self.stages.setdefault(stage, {"hits": 0, "misses": 0, "refused": 0})
        counts[outcome] += 1

    def rows(self):
        return [(stage, counts["hits"], counts["misses"], counts["refused"])
                for stage, counts in sorted(self.stages.items())]

    def line(self):
        if not self.stages:
            return "cache: not used"
        parts = [f"{stage} {hits} hits {misses} misses {refused} refused"
                 for stage, hits, misses, refused in self.rows()]
        return "cache: " + ", ".join(parts)

    def reset(self):
        self.stages.clear()


TALLY = Tally()


# import graph

def _module_file(name, package):
    """The source of a dotted module name inside the package, or None for a folder without __init__.py."""
    parts = name.split(".")
    if parts[0] != package.name:
        raise CacheError(f"{name} is not a module of the package {package.name}")
    base = package.joinpath(*parts[1:])
    if base.with_suffix(".py").is_file() and len(parts) > 1:
        return base.with_suffix(".py")
    if (base / "__init__.py").is_file():
        return base / "__init__.py"
    if base.is_dir():
        return None
    raise CacheError(f"no module {name} in {package}")


def _is_module(name, package):
    try:
        _module_file(name, package)
    except CacheError:
        return False
    return True


def _imported(name, path, package):
    """Names of the package's modules that one module's source imports, anywhere in its text."""
    try:
        tree = ast.parse(path.read_bytes(), filename=str(path))
    except (OSError, SyntaxError, ValueError) as error:
        raise CacheError(f"cannot parse {path}: {error}") from None

    if path.name == "__init__.py":
        home = name
    else:
        home = name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.split(".")[0] == package.name:
                    found.add(alias.name)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = home.split(".")
                if node.level - 1 >= len(parts):
                    raise CacheError(f"{path}: relative import beyond the package")
                base = ".".join(parts[:len(parts) - (node.level - 1)])
                if node.module:
                    base += "." + node.module
            else:
                base = node.module
            if base.split(".")[0] != package.name:
                continue
            found.add(base)

            # a name after 'import' can be a submodule as well as a name defined in base
            for alias in node.names:
                if alias.name != "*" and _is_module(f"{base}.{alias.name}", package):
                    found.add(f"{base}.{alias.name}")

    # importing a submodule runs every package above it first
    closed = set()
    for module in found:
        parts = module.split(".")
        closed.update(".".join(parts[:count]) for count in range(1, len(parts) + 1))
    return closed


def import_closure(modules, package=PACKAGE):
    """Sorted names of the package's modules that the named modules import, themselves included."""
    package = Path(package).resolve()
    modules = list(modules)
    if not modules:
        raise CacheError("no entry modules given")
    pending = set()
    for name in modules:
        parts = name.split(".")
        pending.update(".".join(parts[:count]) for count in range(1, len(parts) + 1))

    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        path = _module_file(name, package)
        if path is not None:
            pending.update(_imported(name, path, package) - seen)
    return sorted(seen)


def _sources(modules, package):
    package = Path(package).resolve()
    sources = {}
    for name in import_closure(modules, package):
        path = _module_file(name, package)
        if path is not None:
            relative = PurePosixPath(package.name, *path.relative_to(package).parts)
            sources[str(relative)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return sources


# key

def _digest(value, name):
    if isinstance(value, str):
        value = value.encode("utf-8")
    if not isinstance(value, (bytes, bytearray)):
        raise CacheError(f"input {name!r} is a {type(value).__name__}, not text or bytes")
    return hashlib.sha256(value).hexdigest()


def check_corner(corner, corners):
    corners = list(corners)
    if not corners:
        raise CacheError("no corners given to check the corner against")
    if not isinstance(corner, str) or corner not in corners:
        raise CacheError(f"unknown corner {corner!r}; known: {', '.join(corners)}")


def key(stage, corner, inputs, modules, package=PACKAGE):
    """The entry's key: a sha256 over the stage, the corner, the inputs by name and the imported sources.

    Sources are named relative to the package's parent, so that a copy of the project elsewhere gets the
    same key.
    """
    modules = list(modules)
    if not all(isinstance(name, str) for name in modules):
        raise CacheError(f"stage {stage} names its modules {modules!r}, not as text")
    if not isinstance(stage, str) or not STAGE_NAME.fullmatch(stage):
        raise CacheError(f"stage name {stage!r} must be lower-case letters, digits and underscores")
    if not isinstance(inputs, dict) or not inputs:
        raise CacheError(f"stage {stage} has no inputs")
    for name in inputs:
        if not isinstance(name, str) or not name:
            raise CacheError(f"stage {stage} has an input named {name!r}")

    payload = {
        "format": FORMAT,
        "stage": stage,
        "corner": corner,
        "inputs": sorted([name, _digest(value, name)] for name, value in inputs.items()),
        "entry_modules": sorted(modules),
        "sources": sorted([name, digest] for name, digest in _sources(modules, package).items()),
    }
    text = json.dumps(payload, sort_keys=True, separators=(",", ":"), ensure_ascii=True)
    return hashlib.sha256(text.encode("ascii")).hexdigest()


# entries

def _file_digest(path):
    hasher = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            hasher.update(block)
    return hasher.hexdigest()


def _contents(folder):
    """Relative names of the files under folder, without the manifest."""
    files = []
    for path in sorted(Path(folder).rglob("*")):
        relative = path.relative_to(folder).as_posix()
        if path.is_symlink():
            raise CacheError(f"{path}: a symbolic link cannot be kept in the cache")
        if path.is_dir():
            continue
        if not path.is_file():
            raise CacheError(f"{path}: not a regular file")
        if relative != MANIFEST:
            files.append(relative)
    return files


def problem(folder, stage, digest):
    """Why the entry folder cannot be used, or None where every file matches its manifest."""
    folder = Path(folder)
    if folder.is_symlink() or not folder.is_dir():
        return "not a folder"
    manifest_path = folder / MANIFEST
    if not manifest_path.is_file():
        return "no manifest"
    try:
        manifest = json.loads(manifest_path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return f"manifest unreadable: {error}"
    if not isinstance(manifest, dict):
        return "manifest is not a table"
    for name, expected in (("format", FORMAT), ("stage", stage), ("key", digest)):
        if manifest.get(name) != expected:
            return f"manifest {name} is {manifest.get(name)!r}, not {expected!r}"
    listed = manifest.get("files")
    if not isinstance(listed, dict) or not listed:
        return "manifest lists no files"

    try:
        present = _contents(folder)
    except (CacheError, OSError) as error:
        return str(error)
    if sorted(listed) != present:
        missing = sorted(set(listed) - set(present))
        extra = sorted(set(present) - set(listed))
        return f"files missing {missing}, files not in the manifest {extra}"

    for name, record in listed.items():
        if not isinstance(record, dict) or not isinstance(record.get("size"), int) \
                or not isinstance(record.get("sha256"), str):
            return f"manifest record of {name} is garbled"
        path = folder / name
        try:
            size = path.stat().st_size
            if size != record["size"]:
                return f"{name} holds {size} bytes, not {record['size']}"
            if _file_digest(path) != record["sha256"]:
                return f"{name} does not match its hash"
        except OSError as error:
            return f"{name}: {error}"
    return None


def _build(root, stage, digest, build):
    """Run build in a fresh folder beside the entries, and seal the folder with its manifest."""
    temporary = Path(tempfile.mkdtemp(prefix=f".build-{stage}-", dir=root))
    try:
        build(temporary)
        files = _contents(temporary)
        if (temporary / MANIFEST).exists():
            raise CacheError(f"stage {stage} wrote a file named {MANIFEST}, which the cache keeps for itself")
        if not files:
            raise CacheError(f"stage {stage} wrote no files")

        records = {}
        for name in files:
            path = temporary / name
            records[name] = {"size": path.stat().st_size, "sha256": _file_digest(path)}
        manifest = {"format": FORMAT, "stage": stage, "key": digest, "files": records}
        part = temporary / (MANIFEST + ".part")
        with open(part, "w", encoding="utf-8") as handle:
            json.dump(manifest, handle, indent=1, sort_keys=True)
            handle.write("\n")
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(part, temporary / MANIFEST)

        # read-only, so that a later step writing into the entry fails instead of changing it
        for name in files + [MANIFEST]:
            os.chmod(temporary / name, 0o444)
    except BaseException:
        _remove(temporary)
        raise
    return temporary


def _remove(path):
    path = Path(path)
    if path.is_symlink() or path.is_file():
        path.unlink(missing_ok=True)
    elif path.exists():
        shutil.rmtree(path)


def _discard(entry, stage):
    """Move a refused entry out of the way in one rename, then delete it."""
    trash = entry.parent / f".trash-{stage}-{uuid.uuid4().hex}"
    try:
        os.rename(entry, trash)
    except FileNotFoundError:
        return
    _remove(trash)


def cached(folder, stage, inputs, modules, build, *, corner, corners, package=PACKAGE, tally=TALLY):
    """The entry of the stage for these inputs, built by build(target_folder) where the cache has none.

    inputs maps names to text or bytes, modules names the stage's entry modules (fimra.extract and the
    like), and corner must be one of corners.
    """
    check_corner(corner, corners)
    digest = key(stage, corner, inputs, modules, package)
    root = Path(folder)
    root.mkdir(parents=True, exist_ok=True)
    entry = root / f"{stage}-{digest}"

    for _ in range(ATTEMPTS):
        if entry.exists() or entry.is_symlink():
            if problem(entry, stage, digest) is None:
                tally.add(stage, "hits")
                return Entry(entry, digest, True)
            tally.add(stage, "refused")
            _discard(entry, stage)

        built = _build(root, stage, digest, build)
        tally.add(stage, "misses")
        try:
            os.rename(built, entry)
        except OSError as error:
            _remove(built)
            if error.errno not in (errno.ENOTEMPTY, errno.EEXIST, errno.ENOTDIR):
                raise

            # another process placed the entry first, and its copy is kept
            if problem(entry, stage, digest) is None:
                return Entry(entry, digest, False)
            continue
        return Entry(entry, digest, False)

    raise CacheError(f"no sound entry of stage {stage} in {root} after {ATTEMPTS} builds")
