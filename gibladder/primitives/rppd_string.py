import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from ..cell import Cell, count, length, register
from ..layout import box, pcell, pin, place, to_dbu, um, via1, via2
from .guard_ring import GuardRing
from .matched import snap

# STACK GEOMETRY (um); a segment lies along x with its body from 0 to length, heads beyond both ends
HEAD_NEAR = 0.13                # head Metal1 from the body end
HEAD_FAR = 0.43
HEAD_INSET = 0.02               # head Metal1 inside the body width
IMPLANT_REACH = 0.61            # pSD and EXTBlock past the body end
ROW_SPACE = 0.90                # body to body across rows: SalBlock 0.2 each side and Sal.b 0.42
STACK_SPACE = 0.40              # implant to implant between stacks
CLEAR = 0.60                    # ring opening to the nearest implant
LINE_WIDTH = 0.20
PORT_LENGTH = 0.50
PAD_METAL2 = (0.30, 0.50)       # the via stacks' own Metal2 is below the area rule (M2.d)


@dataclass(frozen=True)
class RppdString(Cell):
    """Equal rppd segments in series from TOP to BOT, with a port at `taps` consecutive joints.

    `bottom` segments lie below TAP0 and `top` segments above the highest tap, so tap k sits at
    (bottom + k) / segments of the string.
    """

    name: str = "rppd_string"
    taps: int = count(16, 1, 64)
    bottom: int = count(45, 1, 512)
    top: int = count(15, 1, 512)
    stack: int = count(15, 1, 63)
    width: float = length(1.0, kit.RPPD_W_MIN, 5.0)
    length: float = length(2.8, kit.RPPD_L_MIN, 50.0)

    directions = {}

    def check(self):
        if self.stack % 2 == 0:
            raise ValueError(f"stack = {self.stack} must be odd, so that every stack enters and leaves on "
                             "opposite sides")
        first, last = self.bottom, self.bottom + self.taps - 1
        if last > self.tap_stack * self.stack + self.stack:
            raise ValueError(f"joints {first} to {last} of the taps do not lie in one stack of {self.stack} "
                             "segments; change bottom or stack")

    @property
    def segments(self):
        return self.bottom + self.taps - 1 + self.top

    @property
    def tap_stack(self):
        """The stack whose joints, from its entry to its exit, hold every tap."""
        return self.bottom // self.stack

    @property
    def ports(self):
        return ("TOP", *(f"TAP{index}" for index in range(self.taps)), "BOT", "VSS")

    def ratio(self, tap):
        """Ideal TAPk voltage over the TOP to BOT voltage."""
        return (self.bottom + tap) / self.segments

    def node(self, joint):
        """Net of joint j, the node between segments j - 1 and j, from BOT (joint 0) to TOP."""
        if joint == 0:
            return "BOT"
        if joint == self.segments:
            return "TOP"
        tap = joint - self.bottom
        if 0 <= tap < self.taps:
            return f"TAP{tap}"
        return f"N{joint}"

    # SCHEMATIC
    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for segment in range(self.segments):
            lines.append(f"XR{segment} {self.node(segment)} {self.node(segment + 1)} VSS rppd "
                         f"w={self.width:g}u l={self.length:g}u b=0")
        return "\n".join(lines + [".ends", ""])


    # LAYOUT
    def draw(self, layout):
        top = layout.create_cell(self.name)
        segment = pcell(layout, "rppd", model=kit.RPPD_MODEL, w=um(self.width), l=um(self.length), b=0,
                        ps=um(0.18))
        contact_one = via1(layout)
        contact_two = via2(layout)
        pad = (HEAD_INSET, self.width - HEAD_INSET)

        stacks = math.ceil(self.segments / self.stack)
        rows = self.stack + 2
        pitch_y = snap(self.width + ROW_SPACE)
        pitch_x = snap(self.length + 2 * IMPLANT_REACH + STACK_SPACE)
        ring = GuardRing(name=f"{self.name}_ring", tie="ptap",
                         inner_width=snap(stacks * pitch_x - STACK_SPACE + 2 * CLEAR),
                         inner_height=snap((rows - 1) * pitch_y + self.width + 2 * (0.18 + CLEAR)))
        opening = ring.opening
        x0 = opening[0] + CLEAR + IMPLANT_REACH
        y0 = opening[1] + CLEAR + 0.18
        width, height = ring.size
        place(top, ring.draw(layout), 0, 0)

        def body(stack, row):
            return x0 + stack * pitch_x, y0 + row * pitch_y

        def head_box(stack, row, side):
            x, y = body(stack, row)
            if side == "left":
                low, high = x - HEAD_FAR, x - HEAD_NEAR
            else:
                low, high = x + self.length + HEAD_NEAR, x + self.length + HEAD_FAR
            return low, y + pad[0], high, y + pad[1]

        # segments in meander order: even stacks rise and odd stacks fall, each entering on its left
        position = {}
        for index in range(stacks * self.stack):
            stack, step = divmod(index, self.stack)
            row = 1 + (step if stack % 2 == 0 else self.stack - 1 - step)
            position[index] = (stack, row)
        for stack in range(stacks):
            for row in range(rows):
                x, y = body(stack, row)
                # the PCell lies along y; turning it by 90 degrees puts its body from x to x + length
                top.insert(db.CellInstArray(segment.cell_index(),
                                            db.Trans(1, False, to_dbu(x + self.length), to_dbu(y))))

        # joints: in a stack on alternate sides, between stacks along the shared end row
        joints = {}
        for joint in range(1, self.segments):
            below, above = position[joint - 1], position[joint]
            if below[0] == above[0]:
                side = "right" if (joint - 1 - below[0] * self.stack) % 2 == 0 else "left"
                first, second = head_box(*below, side), head_box(*above, side)
                area = (first[0], min(first[1], second[1]), first[2], max(first[3], second[3]))
                via_at = ((area[0] + area[2]) / 2, (area[1] + area[3]) / 2)
            else:
                first, second = head_box(*below, "right"), head_box(*above, "left")
                area = (first[0], first[1], second[2], first[3])
                via_at = ((first[2] + second[0]) / 2, (area[1] + area[3]) / 2)
            box(top, kit.METAL1, *area)
            joints[joint] = via_at

        # taps rise to Metal3 and run right over the ring to the edge
        for tap in range(self.taps):
            x, y = joints[self.bottom + tap]
            place(top, contact_one, x, y)
            place(top, contact_two, x, y)
            box(top, kit.METAL2, x - PAD_METAL2[0] / 2, y - PAD_METAL2[1] / 2, x + PAD_METAL2[0] / 2,
                y + PAD_METAL2[1] / 2)
            net = f"TAP{tap}"
            box(top, kit.METAL3, x - 0.145, y - LINE_WIDTH / 2, width, y + LINE_WIDTH / 2)
            pin(top, "Metal3", net, width - PORT_LENGTH, y - LINE_WIDTH / 2, width, y + LINE_WIDTH / 2)

        # string ends leave on Metal2 through the nearest edge of their stack
        self.end(top, contact_one, head_box(*position[0], "left"), "BOT", 0, height, rises=False)
        last_stack, last_row = position[self.segments - 1]
        last_step = self.segments - 1 - last_stack * self.stack
        side = "right" if last_step % 2 == 0 else "left"
        self.end(top, contact_one, head_box(last_stack, last_row, side), "TOP", 0, height,
                 rises=last_stack % 2 == 0)

        # dummies: the end rows of every stack and the unused rows of the last, both heads on the ring
        used = {position[index] for index in range(self.segments)}
        for stack in range(stacks):
            spare = [row for row in range(rows) if (stack, row) not in used]
            for row in spare:
                for side in ("left", "right"):
                    low, bottom_edge, high, top_edge = head_box(stack, row, side)
                    if row == 0 or all((stack, other) not in used for other in range(row)):
                        box(top, kit.METAL1, low, opening[1] - 0.1, high, top_edge)
                    else:
                        box(top, kit.METAL1, low, bottom_edge, high, opening[3] + 0.1)

        pin(top, "Metal1", "VSS", opening[0] - ring.ring_width, opening[1] - ring.ring_width,
            opening[2] + ring.ring_width, opening[1])
        box(top, kit.PR_BOUNDARY, 0, 0, width, height)
        return top

    def end(self, top, contact, head, net, bottom_edge, top_edge, rises):
        x, y = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
        place(top, contact, x, y)
        if rises:
            pin(top, "Metal2", net, x - LINE_WIDTH / 2, y - 0.1, x + LINE_WIDTH / 2, top_edge)
        else:
            pin(top, "Metal2", net, x - LINE_WIDTH / 2, bottom_edge, x + LINE_WIDTH / 2, y + 0.1)


register(RppdString())
