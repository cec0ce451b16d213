"""The drawing step under concurrency and reuse: fresh folders, digest folders, one link per net."""

import json
import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import pytest

import osric.layout
from osric.layout import LayoutError, build_net, draw, extract
from osric.layout.extract import ExtractionMismatch, ShapeMismatch

REPOSITORY = Path(__file__).resolve().parents[1]
CASE = REPOSITORY / "tests" / "cases" / "layout_wire90.toml"
NAME = "layout_wire90"
LAYOUT_SOURCES = osric.layout.layout_sources


class MagicRan(Exception):
    pass


@pytest.fixture
def spec(tmp_path):
    path = tmp_path / f"{NAME}.toml"
    shutil.copy(CASE, path)
    return path


def kit_folder(tmp_path):
    return tmp_path / "build" / "nets" / "sky130hd"


def digest_folders(tmp_path):
    return sorted(path.name for path in kit_folder(tmp_path).glob(f"{NAME}@*"))


def leftovers(tmp_path):
    return sorted(path.name for path in kit_folder(tmp_path).glob(f".{NAME}.tmp-*"))


def wrap_magic(monkeypatch, before=None):
    """Record the folder of every Magic run; before(script) runs first."""
    real, folders, lock = draw.run_magic, [], threading.Lock()

    def run(kit_name, folder, script, text):
        with lock:
            folders.append(Path(folder))
        if before:
            before(script)
        return real(kit_name, folder, script, text)

    monkeypatch.setattr(draw, "run_magic", run)
    monkeypatch.setattr(extract, "run_magic", run)
    return folders


def forbid_magic(monkeypatch):
    def run(*args):
        raise MagicRan(args[2])
    monkeypatch.setattr(draw, "run_magic", run)
    monkeypatch.setattr(extract, "run_magic", run)


def test_two_threads_draw_one_net(monkeypatch, tmp_path, spec):
    # both threads reach Magic before either goes on, so both draw and one loses the rename
    meet = threading.Barrier(2, timeout=60)
    folders = wrap_magic(monkeypatch, before=lambda script: script == "draw.tcl" and meet.wait())
    trees, errors = [None, None], []

    def work(index):
        try:
            trees[index] = build_net(spec, tmp_path / "build")
        except Exception as error:      # reported below
            errors.append(error)

    threads = [threading.Thread(target=work, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not errors
    assert trees[0] == trees[1] and trees[0].agreement == trees[1].agreement
    assert not trees[0].reused and not trees[1].reused
    assert len(digest_folders(tmp_path)) == 1 and not leftovers(tmp_path)
    final = kit_folder(tmp_path) / digest_folders(tmp_path)[0]
    assert os.readlink(kit_folder(tmp_path) / NAME) == final.name
    assert len(set(folders)) == 2 and len(folders) == 4
    assert all(folder.name.startswith(f".{NAME}.tmp-") for folder in folders)


def test_two_processes_draw_one_net(tmp_path, spec):
    code = ("import json, sys; from osric.layout import build_net; "
            "print(json.dumps(build_net(sys.argv[1], sys.argv[2]).to_json()))")
    env = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    runs = [subprocess.Popen([sys.executable, "-c", code, str(spec), str(tmp_path / "build")], env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [run.communicate(timeout=300) for run in runs]
    assert [run.returncode for run in runs] == [0, 0], [err for _, err in outputs]
    assert json.loads(outputs[0][0]) == json.loads(outputs[1][0])
    assert len(digest_folders(tmp_path)) == 1 and not leftovers(tmp_path)


def test_reader_never_misses_the_tree_while_it_is_redrawn(tmp_path, spec):
    first = build_net(spec, tmp_path / "build")
    path = kit_folder(tmp_path) / NAME / f"{NAME}.rctree.json"
    spec.write_text(spec.read_text().replace("length_um = 90.0", "length_um = 100.0"))
    done, reads, faults = threading.Event(), [], []

    def reader():
        while not done.is_set():
            try:
                reads.append(json.loads(path.read_text())["nodes"])
            except (OSError, ValueError) as error:
                faults.append(error)

    thread = threading.Thread(target=reader)
    thread.start()
    try:
        second = build_net(spec, tmp_path / "build")
    finally:
        done.set()
        thread.join()
    assert not faults
    assert reads and reads[0] == first.capacitance
    assert json.loads(path.read_text())["nodes"] == second.capacitance != first.capacitance
    assert len(digest_folders(tmp_path)) == 2       # the old one stays for readers still inside


def test_unchanged_inputs_are_read_back(monkeypatch, tmp_path, spec):
    # a folder left at the net's place by an older build is set aside, not emptied
    old = kit_folder(tmp_path) / NAME
    old.mkdir(parents=True)
    (old / f"{NAME}.rctree.json").write_text("old\n")
    first = build_net(spec, tmp_path / "build")
    assert (kit_folder(tmp_path) / NAME).is_symlink()
    (aside,) = kit_folder(tmp_path).glob(f".{NAME}.old-*")
    assert (aside / f"{NAME}.rctree.json").read_text() == "old\n"

    forbid_magic(monkeypatch)
    again = build_net(spec, tmp_path / "build")
    assert again == first and again.agreement == first.agreement
    assert again.reused and again.timing == {"draw_s": 0.0, "extract_s": 0.0}

    text = spec.read_text()
    spec.write_text(text + " ")
    with pytest.raises(MagicRan):
        build_net(spec, tmp_path / "build")
    spec.write_text(text)
    with monkeypatch.context() as patch:
        patch.setattr(osric.layout, "layout_sources", lambda: [*LAYOUT_SOURCES(), spec])
        with pytest.raises(MagicRan):
            build_net(spec, tmp_path / "build")
    with monkeypatch.context() as patch:
        patch.setattr(osric.layout, "magic_version", lambda: "8.3.999")
        with pytest.raises(MagicRan):
            build_net(spec, tmp_path / "build")
    assert build_net(spec, tmp_path / "build").reused



@pytest.mark.parametrize("kind", [ExtractionMismatch, ShapeMismatch])
def test_stored_failure_is_raised_again(monkeypatch, tmp_path, spec, kind):
    with monkeypatch.context() as patch:
        if kind is ExtractionMismatch:
            patch.setattr(extract, "CAPACITANCE_TOLERANCE", -1.0)
        else:
            def shape(plan, *args):
                raise ShapeMismatch(f"net {plan.name}: resistor a - b joins no two neighbouring nodes")
            patch.setattr(extract, "resistor_pairs", shape)
        with pytest.raises(kind) as first:
            build_net(spec, tmp_path / "build")
    assert not (kit_folder(tmp_path) / NAME / f"{NAME}.rctree.json").exists()
    forbid_magic(monkeypatch)
    with pytest.raises(kind) as again:
        build_net(spec, tmp_path / "build")
    assert str(again.value) == str(first.value)
    if kind is ExtractionMismatch:
        assert again.value.net == NAME and again.value.items == first.value.items


def test_garbled_record_names_its_path(monkeypatch, tmp_path, spec):
    build_net(spec, tmp_path / "build")
    forbid_magic(monkeypatch)
    folder = kit_folder(tmp_path) / digest_folders(tmp_path)[0]
    (folder / f"{NAME}.agreement.json").write_text('{"resistance": ')
    with pytest.raises(LayoutError, match=rf"{NAME}\.agreement\.json: garbled stored record"):
        build_net(spec, tmp_path / "build")
    (folder / f"{NAME}.rctree.json").unlink()
    with pytest.raises(LayoutError, match=rf"{NAME}\.rctree\.json: missing from the stored drawing"):
        build_net(spec, tmp_path / "build")
