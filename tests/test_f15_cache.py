# ------------------------------------------------------------------------------------------
# test_f15_cache.py  Run cache keyed by netlist and model tree
# ------------------------------------------------------------------------------------------
import shutil

from stray_pulse import bench, margins
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import DeckSpec, Retry, Runner
from stray_pulse.kit import Kit

CELL = "sky130_fd_sc_hd__inv_8"


def dc_spec(ctx, cell, netlist=None):
    """The DC transfer-curve deck of margins.measure, optionally with another netlist text."""
    ents, _ = margins.entries(ctx, cell)
    g = ctx.globals(cell, f"{cell.name} DC transfer curves at {ctx.corner.name}", cell.outputs[0])
    g["STEP"] = f"{margins.STEP_V:g}"
    inc = ctx.includes(cell)
    if netlist is not None:
        inc = {**inc, bench.netlist_name(cell): netlist}
    return DeckSpec(f"{ctx.corner.name}/{cell.short}/dc", "dc_vtc.sp", g, ents, inc,
                    retries=[Retry("DC iteration limit itl1=500",
                                   {"OPTIONS": bench.OPTIONS + " itl1=500"})])


def run(root, model_hash, spec, ctx):
    runner = Runner(root, model_hash, workers=1)
    ctx.runner = runner
    res = runner.run(spec)
    assert all(r.ok for r in res.values()), {k: r.reason for k, r in res.items() if not r.ok}
    return runner.counts, res


def test_cache_hits_and_misses(tmp_path):
    """Same deck: a hit; one transistor width changed: a miss; another model hash: a miss; the
    project copied to another folder: a hit with the same curves."""
    kit = Kit()
    corner = Corner.parse("tt_025C_1v80")
    shipped = kit.nearest(corner)
    assert shipped == "tt_025C_1v80"
    cell = kit.cell(shipped, CELL)
    mh = kit.model_hash()
    ctx = Context(kit, corner, shipped, kit.header(shipped), None)
    spec = dc_spec(ctx, cell)
    root = tmp_path / "p1" / "build"

    c, first = run(root, mh, spec, ctx)
    assert (c.decks, c.cached_decks) == (1, 0)

    c, again = run(root, mh, spec, ctx)
    assert (c.decks, c.cached_decks) == (0, 1)
    assert {k: r.data for k, r in again.items()} == {k: r.data for k, r in first.items()}

    old = "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert cell.netlist.count(old) == 1
    changed = cell.netlist.replace(old, old.replace("w=650000u", "w=700000u"))
    c, _ = run(root, mh, dc_spec(ctx, cell, changed), ctx)
    assert (c.decks, c.cached_decks) == (1, 0)

    c, _ = run(root, "another model tree", spec, ctx)
    assert (c.decks, c.cached_decks) == (1, 0)

    shutil.copytree(tmp_path / "p1", tmp_path / "elsewhere" / "p1")
    c, moved = run(tmp_path / "elsewhere" / "p1" / "build", mh, spec, ctx)
    assert (c.decks, c.cached_decks) == (0, 1)
    assert {k: r.data for k, r in moved.items()} == {k: r.data for k, r in first.items()}
