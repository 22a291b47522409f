# ----------------------------------------------------------------------------
# ckload.py: the count gate's clock input as a load
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import grid, kitcells, tech
from ..cell import Cell
from ..route import DROP_WIDTH, PIN_DEPTH, Router, _box, lift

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

        # One row: tap, clock gate, tap
        x = 0.0
        placed = {}
        for name, macro in (("TAP0", tap), ("X1", gate), ("TAP1", tap)):
            placed[name] = cell.kit(name, macro, x, 0.0)
            x = round(x + macro.width, 6)
        width = x
        dlclkp = placed["X1"]

        # GATE held low: contact on its lower arm, met1 down to the VGND rail
        arm = max((box for layer, box in dlclkp.pins_of("GATE")), key=lambda b: b.height())
        size = tech.rule("mcon.size")
        cx = grid.nearest(arm.center().x)
        cy = grid.nearest(arm.bottom + 0.2)
        cell.box("mcon", _box(cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2))
        rail = dlclkp.pins_of("VGND")[0][1]
        router.metal("met1", "vss", _box(cx - 0.115, rail.top - 0.1, cx + 0.115, cy + size / 2 + 0.06))

        # Ports taken to met3 and down (vdd up) to pins on the boundary
        boundary = db.DBox(-2 * grid.PLACEMENT, -MARGIN - grid.PLACEMENT, grid.up(width + 2 * grid.PLACEMENT, grid.PLACEMENT),
                           grid.up(tap.height + MARGIN, grid.PLACEMENT))
        cell.draw_boundary(boundary)
        lift(router, "clk", dlclkp, "CLK", x=grid.up(dlclkp.boundary.left + 2.0, grid.PLACEMENT))
        xs = {"clk": grid.up(dlclkp.boundary.left + 2.0, grid.PLACEMENT)}
        for net, pin, x in (("vss", "VGND", 1.02), ("vdd", "VPWR", 4.08)):
            box = placed["X1"].pins_of(pin)[0][1]
            y = grid.nearest(box.center().y)
            router.via1(net, x, y)
            router.via2(net, x, y)
            xs[net] = x

        # Each port on met3 from edge to edge, with a pin at both ends
        for net in PORTS:
            x = xs[net]
            router.metal("met3", net, _box(x - DROP_WIDTH / 2, boundary.bottom, x + DROP_WIDTH / 2, boundary.top))
            for y0, y1 in ((boundary.bottom, boundary.bottom + PIN_DEPTH), (boundary.top - PIN_DEPTH, boundary.top)):
                cell.pin(net, "met3", _box(x - DROP_WIDTH / 2, y0, x + DROP_WIDTH / 2, y1))
        router.check()
        return cell
