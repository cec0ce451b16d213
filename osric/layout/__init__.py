"""Nets drawn and extracted with Magic, read into RC trees.

Each drawing runs in a fresh folder (.NAME.tmp-PID-TID-*) and is renamed whole to NAME@DIGEST16,
which never changes once in place. NAME is a symbolic link to the current one, replaced
atomically, so a reader always finds a complete NAME/NAME.rctree.json. Folders of older digests
stay, because a reader may still be inside one.
"""

import errno
import hashlib
import json
import os
import shutil
import subprocess
import threading
import time
import uuid
from pathlib import Path

from ..kits import kit, kit_path
from ..rctree import RCTree, TreeError
from .draw import LayoutError, SpecError, draw_net, plan_net, read_spec, technology
from .extract import ExtractionMismatch, ShapeMismatch, extract_net

__all__ = ["LayoutError", "SpecError", "build_net", "digest_inputs", "draw_net", "extract_net", "layout_sources",
           "magic_version", "net_digest", "plan_net", "read_spec"]

PACKAGE = Path(__file__).resolve().parent
DIGEST_LENGTH = 16
RECORD_VERSION = 1
STORED_FAILURES = {"ExtractionMismatch": ExtractionMismatch, "ShapeMismatch": ShapeMismatch}


# digest of a drawing's inputs

def layout_sources():
    """The drawing and extraction code: osric/layout/*.py and osric/layout/templates/*."""
    files = sorted(PACKAGE.glob("*.py")) + sorted(path for path in (PACKAGE / "templates").glob("*")
                                                  if path.is_file())
    return files


def magic_version():
    """What magic --version prints, asked afresh on every call (it takes some 20 ms)."""
    program = shutil.which("magic")
    if program is None:
        raise LayoutError("magic is not on PATH")
    try:
        result = subprocess.run([program, "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=60)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{program} --version did not answer within 60 s") from None
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise LayoutError(f"{program} --version gave no version (exit {result.returncode}: "
                          f"{(result.stderr or result.stdout).strip()[:200]!r})")
    return version


def digest_inputs(source, kit_name):
    """[(label, bytes)] of everything a drawing depends on, in a fixed order.

    source is the spec's bytes as read once by build_net. The Magic side is the kit's rc file and
    the tech file that osric/kits.py names, with the files it includes, as draw.py reads them.
    The rc file loads its tech file through Tcl (a $PDK_ROOT path in sky130A, one made from
    [info script] in ihp-sg13g2) and sources the kit's device scripts; we do not evaluate that
    Tcl, so a tech file that the rc file loads from elsewhere than kits.py says is not covered
    (the rc file's own bytes are, so a change of what it loads changes the digest).
    """
    items = [("spec", source)]
    items.append(("magicrc", kit_path(kit_name, kit(kit_name).magicrc).read_bytes()))
    for path in technology(kit_name).files:
        items.append((f"tech {path.name}", path.read_bytes()))
    for path in layout_sources():
        try:
            label = path.resolve().relative_to(PACKAGE)
        except ValueError:
            label = path
        items.append((f"source {label}", Path(path).read_bytes()))
    items.append(("magic --version", magic_version().encode()))
    return items


def net_digest(items):
    """SHA-256 hex digest of digest_inputs' list, each item framed by its label and length."""
    digest = hashlib.sha256()
    for label, data in items:
        name = label.encode()
        digest.update(len(name).to_bytes(8, "big") + name + len(data).to_bytes(8, "big"))
        digest.update(data)
    return digest.hexdigest()


# the stored record of one digest folder

def _write_json(path, data):
    path.write_text(json.dumps(data, indent=1) + "\n")


def _read_json(path, folder):
    try:
        return json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise LayoutError(f"{path}: missing from the stored drawing {folder}; remove that folder to draw "
                          f"the net again") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LayoutError(f"{path}: garbled stored record ({error}); remove {folder} to draw the net again") from None


def _garbled(path, folder, what):
    return LayoutError(f"{path}: garbled stored record ({what}); remove {folder} to draw the net again")


def _stored_failure(path, folder, record):
    """The ExtractionMismatch or ShapeMismatch of a stored failure, with its message checked."""
    kind = STORED_FAILURES.get(record.get("kind")) if isinstance(record, dict) else None
    if kind is None or not isinstance(record.get("message"), str):
        raise _garbled(path, folder, "no known failure kind and message")
    try:
        if kind is ExtractionMismatch:
            items = [(str(where), float(magic), float(drawn), str(unit))
                     for where, magic, drawn, unit in record["items"]]
            error = ExtractionMismatch(str(record["net"]), items)
        else:
            error = ShapeMismatch(record["message"])
    except (KeyError, TypeError, ValueError):
        raise _garbled(path, folder, "failure items unreadable") from None
    if str(error) != record["message"]:
        raise _garbled(path, folder, "failure message does not match its items")
    return error


def _read_record(folder, name, digest):
    """The stored tree with its agreement, or the stored extraction failure to raise."""
    record = _read_json(folder / f"{name}.digest.json", folder)
    if not isinstance(record, dict) or record.get("version") != RECORD_VERSION:
        raise _garbled(folder / f"{name}.digest.json", folder, "unknown record version")
    if record.get("digest") != digest:
        # the folder name holds only the first 16 hex digits
        raise LayoutError(f"{folder / f'{name}.digest.json'}: stored for digest {record.get('digest')}, not "
                          f"{digest}; remove {folder} to draw the net again")
    failure = folder / f"{name}.failure.json"
    if failure.exists():
        return _stored_failure(failure, folder, _read_json(failure, folder))
    path = folder / f"{name}.rctree.json"
    if not path.exists():
        raise LayoutError(f"{path}: missing from the stored drawing {folder}; remove that folder to draw "
                          f"the net again")
    try:
        tree = RCTree.read(path)
    except TreeError as error:
        raise LayoutError(f"{error}; remove {folder} to draw the net again") from None
    agreement_path = folder / f"{name}.agreement.json"
    agreement = _read_json(agreement_path, folder)
    if not isinstance(agreement, dict) or set(agreement) != {"resistance", "capacitance"} \
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in agreement.values()):
        raise _garbled(agreement_path, folder, "expected resistance and capacitance numbers")
    tree.agreement = {"resistance": float(agreement["resistance"]), "capacitance": float(agreement["capacitance"])}
    return tree


# drawing into a fresh folder and putting it in place

def _fresh_folder(kit_folder, name):
    """A new empty folder of this process and thread beside the net's place."""
    fresh = kit_folder / f".{name}.tmp-{os.getpid()}-{threading.get_ident()}-{uuid.uuid4().hex[:8]}"
    fresh.mkdir()
    return fresh


def _draw(spec, kit_folder, folder, items, digest):
    """Draw and extract in a fresh folder, store the outcome, rename it to folder; seconds spent.

    A drawing that fails otherwise than by an extraction check leaves its fresh folder behind,
    as the error names files in it.
    """
    name = spec.name
    plan = plan_net(spec)
    fresh = _fresh_folder(kit_folder, name)
    drawing = draw_net(plan, fresh)
    started = time.perf_counter()
    try:
        extraction = extract_net(plan, fresh)
    except (ExtractionMismatch, ShapeMismatch) as error:
        failure = {"kind": type(error).__name__, "message": str(error)}
        if isinstance(error, ExtractionMismatch):
            failure.update(net=error.net, items=[list(item) for item in error.items])
        _write_json(fresh / f"{name}.failure.json", failure)
        extract_s = time.perf_counter() - started
    else:
        extract_s = extraction.seconds
        extraction.tree.write(fresh / f"{name}.rctree.json")
        _write_json(fresh / f"{name}.agreement.json", extraction.tree.agreement)
    _write_json(fresh / f"{name}.digest.json", {
        "version": RECORD_VERSION, "digest": digest, "spec": spec.source,
        "inputs": [[label, hashlib.sha256(data).hexdigest()] for label, data in items],
    })
    try:
        os.rename(fresh, folder)
    except OSError as error:
        if error.errno not in (errno.ENOTEMPTY, errno.EEXIST) or not folder.is_dir():
            raise
        # another drawer of the same inputs put its folder there first; theirs is as good
        shutil.rmtree(fresh)
    return {"draw_s": drawing.seconds, "extract_s": extract_s}


def _set_aside(path):
    """Rename a real file or folder left at a net's place by older builds out of the way, once."""
    aside = path.with_name(f".{path.name}.old-{os.getpid()}-{threading.get_ident()}-{uuid.uuid4().hex[:8]}")
    try:
        if os.path.islink(path):
            return      # another process set it aside and put its link there first
        os.rename(path, aside)
    except FileNotFoundError:
        pass        # another process set it aside first


def _point(link, target):
    """Make link a symbolic link to target (a name beside it), replacing any old link atomically."""
    for _ in range(3):
        try:
            if os.readlink(link) == target:
                return
        except FileNotFoundError:
            pass
        except OSError as error:
            if error.errno != errno.EINVAL:
                raise
            _set_aside(link)
        temporary = link.with_name(f".{link.name}.link-{os.getpid()}-{threading.get_ident()}-{uuid.uuid4().hex[:8]}")
        os.symlink(target, temporary)
        try:
            os.replace(temporary, link)
            return
        except IsADirectoryError:
            # a real folder appeared meanwhile; set it aside on the next round
            os.unlink(temporary)
    raise LayoutError(f"{link}: could not be made a link to {target}")


def build_net(spec_path, build_root="build"):
    """Draw, extract and store one net, or read it back when its inputs are unchanged; its RCTree.

    The net is drawn again only when the digest of its inputs (digest_inputs: the spec's bytes,
    the kit's Magic rc and tech files, the code of osric/layout and magic --version) has no
    folder build_root/nets/KIT/NAME@DIGEST yet. build_root/nets/KIT/NAME then links to that
    folder, so that NAME/NAME.rctree.json and the other files of Magic are found as before.

    The tree's timing attribute holds the seconds spent in Magic for drawing (draw_s) and for
    extraction (extract_s), so that a bench can log them; both are 0.0 when the tree was read
    back, and its reused attribute tells which (True for read back). Its agreement attribute holds
    the largest relative differences that the extraction checks found, stored with the tree.

    A net whose extraction disagrees with its drawing raises ExtractionMismatch or ShapeMismatch,
    and raises the same error with the same message again from the stored record on a reuse. A
    stored record that is garbled or lacks a file raises LayoutError naming the path; it is never
    drawn over in place, as a reader may be inside: remove its folder to draw the net again.
    """
    spec_path = Path(spec_path)
    try:
        source = spec_path.read_bytes()
    except FileNotFoundError:
        raise SpecError(f"{spec_path}: no such net spec") from None
    try:
        text = source.decode()
    except UnicodeDecodeError as error:
        raise SpecError(f"{spec_path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    spec = read_spec(spec_path, text=text)
    items = digest_inputs(source, spec.kit)
    digest = net_digest(items)

    kit_folder = Path(build_root) / "nets" / spec.kit
    kit_folder.mkdir(parents=True, exist_ok=True)
    folder = kit_folder / f"{spec.name}@{digest[:DIGEST_LENGTH]}"
    if folder.is_dir():
        timing, reused = {"draw_s": 0.0, "extract_s": 0.0}, True
    else:
        timing, reused = _draw(spec, kit_folder, folder, items, digest), False
    outcome = _read_record(folder, spec.name, digest)
    _point(kit_folder / spec.name, folder.name)
    if isinstance(outcome, LayoutError):
        raise outcome
    outcome.timing, outcome.reused = timing, reused
    return outcome
