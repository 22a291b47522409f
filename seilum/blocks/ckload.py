# ----------------------------------------------------------------------------
# ckload.py: the count gate's clock input as a load
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import grid, kitcells, tech
from ..cell import Cell
from ..route import DROP_WIDTH, Router, _box, lift

PORTS = ("clk", "vdd", "vss")
MARGIN = 1.02


class Ckload:
    name = "ckload"

    def parts(self):
        return []

    def requests(self):
        return []

    def build(self, devices):
        cell = Cell(self.name)
        router = Router(cell)
        tap = kitcells.macro("sky130_fd_sc_hd__tapvpwrvgnd_1")
        gate = kitcells.macro("sky130_fd_sc_hd__dlclkp_1")

        # Tap, clock gate, tap
        x = 0.0
        placed = {}
        for name, macro in (("TAP0", tap), ("X1", gate), ("TAP1", tap)):
            placed[name] = cell.kit(name, macro, x, 0.0)
            x = round(x + macro.width, 6)
        width = x
        dlclkp = placed["X1"]

        # GATE tied to VGND
        arm = max((box for layer, box in dlclkp.pins_of("GATE")), key=lambda b: b.height())
        size = tech.rule("mcon.size")
        cx = grid.nearest(arm.center().x)
        cy = grid.nearest(arm.bottom + 0.2)
        cell.box("mcon", _box(cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2))
        rail = dlclkp.pins_of("VGND")[0][1]
        router.metal("met1", "vss", _box(cx - 0.115, rail.top - 0.1, cx + 0.115, cy + size / 2 + 0.06))

        # Boundary and lifted ports
        boundary = db.DBox(-2 * grid.PLACEMENT, -MARGIN - grid.PLACEMENT, grid.up(width + 2 * grid.PLACEMENT, grid.PLACEMENT),
                           grid.up(tap.height + MARGIN, grid.PLACEMENT))
        cell.draw_boundary(boundary)
        xs = {"clk": lift(router, "clk", dlclkp, "CLK", x=grid.up(dlclkp.boundary.left + 2.0, grid.PLACEMENT)).x,
              "vss": lift(router, "vss", dlclkp, "VGND", x=1.02).x,
              "vdd": lift(router, "vdd", dlclkp, "VPWR", x=4.08).x}

        # Edge-to-edge port pins
        for net in PORTS:
            router.edge_pins(net, xs[net] - DROP_WIDTH / 2, xs[net] + DROP_WIDTH / 2, boundary.bottom, boundary.top)
        router.check()
        return cell
