# ------------------------------------------------------------------------------------------
# own_vl_deck.py  Tests' own batch deck for inv_8 A VL
# ------------------------------------------------------------------------------------------
import os
import subprocess

import numpy as np
import pytest

CELL = "sky130_fd_sc_hd__inv_8"


def vl_waveforms(ctx, cell, folder, heights, w_ns, load_pf, t_end, title):
    """h -> (t, v(y)) of inv_8 A's VL case (input quiet at 0, output at vdd), from the tests' own
    deck, never the tool's decks or sessions."""
    vdd = ctx.vdd
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    (folder / "inv_8.spice").write_text(cell.netlist)
    head = [f"* inv_8 A: {title}",
            f'.lib "{ctx.kit.models}" {ctx.corner.process}', f".temp {ctx.corner.temp:g}",
            ".option reltol=1e-5", '.include "inv_8.spice"', f"vpwr vpwr 0 {vdd:g}",
            "vgnd vgnd 0 0", "va a 0 pwl(0 0 1 0)",
            f"xdut a vgnd vgnd vpwr vpwr y {CELL}", f"cy y 0 {load_pf * 1e-12:g}"]
    return rising_triangles(folder, head, "va", heights, w_ns, t_end, vdd)


def rising_triangles(folder, head, source, heights, w_ns, t_end, vdd):
    """h -> (t, v(y)): `head` (the circuit, `source` at 0), then one transient per height of a
    triangle from 0 at 50 ps, width w at half height, fixed 0.5 ps steps to t_end. Each run must
    reach t_end with the output back within 1% of vdd of its quiet rail, vdd, so that its peak
    and its return lie inside the window."""
    t0, w = 50e-12, w_ns * 1e-9
    lines = head + [".control", "set num_threads=1"]
    for i, h in enumerate(heights):
        lines += [f"alter @{source}[pwl] = [ 0 0 {t0:.6e} 0 {t0 + w:.6e} {h:.9f} "
                  f"{t0 + 2 * w:.6e} 0 ]",
                  f"tran 0.5p {t_end:g} 0 0.5p", f"wrdata run{i}.txt v(y)"]
    lines += [".endc", ".end"]
    (folder / "own.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    out = subprocess.run(["ngspice", "-b", "own.sp"], cwd=folder, env=env, capture_output=True,
                         text=True)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    got = {}
    for i, h in enumerate(heights):
        d = np.loadtxt(folder / f"run{i}.txt")
        assert d.ndim == 2 and d.shape[1] == 2 and d[-1, 0] == pytest.approx(t_end)
        assert abs(d[-1, 1] - vdd) <= 0.01 * vdd
        got[h] = (d[:, 0], d[:, 1])
    return got
