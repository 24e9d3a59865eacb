"""Macro tiler of the ROM"""

import klayout.db as db

from .cells.control import ControlLayout
from .cells.header import HeaderLayout
from .cells.replica import ReplicaLayout
from .cells.rowdec import BOTTOM, BUS_HALF, VSS_Y, RowDecoderLayout
from .draw import Canvas, new_layout
from .tiler import ColumnTiler

# Space between the decoder and the column block
DECODER_GAP = 280

# The channel between the control and the slices. Each net that runs up or down in it has a met1 track,
# left to right in this order; a net's met2 stub leaves the control's right edge at its port, and its
# met2 join runs from its track to the slices' rail. EN, PD and DET come down on met3 in the same channel.
CHANNEL_TRACKS = ("VSS", "VDD", "RST", "CLAMP", "SAE", "WLEN", "PCHB")
CHANNEL_PITCH = 500
CHANNEL_EDGE = 400
CHANNEL_END = 700
MET3_DROPS = ("EN", "PD", "DET")
MET3_PITCH = 1000

# Nets that the channel joins to the slices' rails, and the track that the decoder's lane meets on met1
SLICE_NETS = ("RST", "CLAMP", "SAE", "PCHB")
MET1_END = "PCHB"

# Address tracks under the decoder, and the met3 straps and tracks
TRACK_PITCH = 300
TRACK_HALF = 70
STRAP = 600
STRAP_GAP = 300
MET3_HALF = 150


class MacroTiler:
    """The column block with the row decoder at its left, the replica at the array's right end, the header under the
    replica, and the control under the decoder, joined to the slices through a channel at its right."""

    def __init__(self, config, kit):
        self.config = config
        self.kit = kit
        self.name = config.name
        self.column = ColumnTiler(config, kit)
        self.plan = self.column.plan
        self.decoder = RowDecoderLayout(kit, config)
        self.replica = ReplicaLayout(config, kit)
        self.header = HeaderLayout(kit, "rom_header", config.sizes["w_header"], config.sizes["l_header"])
        self.control = ControlLayout(kit)
        self.slice_rails = self.column.sense.rows.rails
        self.control_ports = {text: y for _, text, _, y in self.control.port_labels()}

        # Draw the decoder once aside for its height
        aside = new_layout()
        self.decoder_top = self.decoder.draw(aside).bbox().top
        self._place()

    # Floorplan
    def _place(self):
        decoder, plan, sense = self.decoder, self.plan, self.column.sense
        labels = {text: x for _, text, x, _ in decoder.port_labels()}
        self.inputs = {name: labels[name] for name in labels if name.startswith("A") or name in ("WLEN", "PCHB")}
        self.addresses = sorted((name for name in self.inputs if name.startswith("A")), key=self.inputs.get)

        # Stack from the bottom: straps under the control, the control, the address tracks, the decoder
        channel = len(self.addresses) * TRACK_PITCH + 250
        self.control_top = self.control.height
        decoder_bottom = self.control_top + channel
        rows = sense.rows
        slice_met3 = min(rows.d_n_top - 210, rows.d_p_bottom + 210) - 165
        under_straps = self.vss_strap[1] + self.kit.rule("met3.space") - slice_met3
        self.column_y = max(decoder_bottom - (sense.height + BOTTOM), under_straps)
        self.array_y = self.column_y + sense.height
        self.decoder_bottom = self.array_y + BOTTOM
        self.tracks = {name: self.decoder_bottom - TRACK_PITCH * (index + 1)
                       for index, name in enumerate(self.addresses)}

        self.column_x = decoder.width + DECODER_GAP
        self.column_right = self.column_x + plan.width
        self.replica_x = self.column_right
        # Keep the header's well on VDD a well space from the slices' wells on VDDI
        self.header_x = self.column_right + self.kit.rule("nwell.space")

        # The channel's tracks, then the control left of it
        width = CHANNEL_EDGE + (len(CHANNEL_TRACKS) - 1) * CHANNEL_PITCH + CHANNEL_END
        self.control_right = self.column_x - width
        self.control_left = self.control_right - self.control.width
        if self.control_left < 0:
            raise ValueError(f"{self.name}: the control does not fit under the decoder")
        self.channel_x = {net: self.control_right + CHANNEL_EDGE + index * CHANNEL_PITCH
                          for index, net in enumerate(CHANNEL_TRACKS)}
        self.drop_x = {net: self.control_right + CHANNEL_EDGE + index * MET3_PITCH
                       for index, net in enumerate(MET3_DROPS)}
        self.width = max(self.header_x + self.header.width, self.replica_x + self.replica.width)
        self.height = max(self.column_y + self.column.height, self.array_y + self.decoder_top)

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    @property
    def vdd_strap(self):
        return 0, STRAP

    @property
    def vss_strap(self):
        return STRAP + STRAP_GAP, 2 * STRAP + STRAP_GAP

    def placements(self):
        """Each block's box as (x1, y1, x2, y2) in the macro's nm."""
        boxes = {
            "decoder": (0, self.decoder_bottom, self.decoder.width, self.array_y + self.decoder_top),
            "column": (self.column_x, self.column_y, self.column_right, self.column_y + self.column.height),
            "replica": (self.replica_x, self.array_y, self.replica_x + self.replica.width,
                        self.array_y + self.replica.height),
            "header": (self.header_x, self.column_y, self.header_x + self.header.width,
                       self.column_y + self.header.height),
        }
        boxes["control"] = (self.control_left, 0, self.control_right, self.control_top)
        return boxes

    # Drawing
    def build(self):
        layout = self.column.build()
        decoder_cell = self.decoder.draw(layout)
        replica = self.replica.draw(layout)
        header = self.header.draw(layout, labels=False)
        control = self.control.draw(layout)
        self.top = Canvas(layout, self.kit, self.name)
        insert = self.top.cell.insert
        insert(db.CellInstArray(self.column.top.cell.cell_index(), db.Trans(self.column_x, self.column_y)))
        insert(db.CellInstArray(decoder_cell.cell_index(), db.Trans(0, self.array_y)))
        insert(db.CellInstArray(replica.cell.cell_index(), db.Trans(self.replica_x, self.array_y)))
        insert(db.CellInstArray(control.cell_index(), db.Trans(self.control_left, 0)))

        # Turn the header so that its PD pad lies at the macro's right edge
        insert(db.CellInstArray(header.cell.cell_index(),
                                db.Trans(db.Trans.M90, self.header_x + self.header.width, self.column_y)))

        self._join_decoder()
        self._join_replica()
        self._join_header()
        self._draw_straps()
        self._draw_pins()
        self._route_control()
        for metal, text, x, y in self.port_labels():
            self.top.label(metal, text, x, y)
        return layout

    def write(self, path):
        layout = self.build()
        layout.write(str(path))
        return layout

    # Gate centres
    def device_centres(self):
        """Every transistor of the macro as (instance path, x_um, y_um), at its gate centre in the macro's frame.

        Each block reports its own in the frame of the cell it draws, and the block is moved as build() places
        it; the header is turned about its left edge, so its x runs back from its right edge.
        """
        um = 1e-3
        shifts = (
            (self.column, self.column_x, self.column_y, False),
            (self.decoder, 0, self.array_y, False),
            (self.replica, self.replica_x, self.array_y, False),
            (self.control, self.control_left, 0, False),
            (self.header, self.header_x + self.header.width, self.column_y, True),
        )
        centres = []
        for block, dx, dy, turned in shifts:
            for path, x, y in block.device_centres():
                centres.append((path, dx * um - x if turned else dx * um + x, dy * um + y))
        return centres

    # Vias and pads
    def _via1(self, x, y):
        self.top.box("via", x - 75, y - 75, x + 75, y + 75)
        self.top.box("met1", x - 130, y - 160, x + 130, y + 160)
        self.top.box("met2", x - 160, y - 130, x + 160, y + 130)

    def _via2(self, x, y):
        self.top.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.top.box("met2", x - 185, y - 140, x + 185, y + 140)
        self.top.box("met3", x - 165, y - 165, x + 165, y + 165)

    def _met3_run(self, x1, y1, x2, y2):
        """A met3 wire from (x1, y1) to (x2, y2), horizontal or vertical, 300 nm wide."""
        h = MET3_HALF
        self.top.box("met3", min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def _rail(self, net):
        """The slice rails of a net, in the macro's y."""
        return [(self.column_y + y1, self.column_y + y2) for name, y1, y2 in self.slice_rails if name == net]

    # Joins
    def _join_decoder(self):
        plan, top = self.plan, self.top
        x1, x2 = self.decoder.width, self.column_x

        # Run each output on the decoder's right edge straight across the gap at the array's heights
        decoder_middle = self.decoder.width // 2
        heights = [y for metal, text, x, y in self.decoder.port_labels() if metal == "met2" and x > decoder_middle]
        heights.append(plan.vddi_y)
        for y in heights:
            top.box("met2", x1, self.array_y + y - TRACK_HALF, x2, self.array_y + y + TRACK_HALF)

        # Join the decoder's VSS bus to the slices' top VSS rail
        bus = (self.array_y + VSS_Y - BUS_HALF, self.array_y + VSS_Y + BUS_HALF)
        rail = max(self._rail("VSS"), key=lambda span: span[1])
        low, high = max(bus[0], rail[0]), min(bus[1], rail[1])
        if high - low < self.kit.rule("met2.width"):
            raise ValueError(f"{self.name}: the decoder's VSS bus misses the slices' top VSS rail")
        top.box("met2", x1, low, x2, high)

    def _join_replica(self):
        """The array's VSS bar stops short of its right edge, so a met1 box joins it to the replica's."""
        plan = self.plan
        x = self.column_x + plan.last_strap_x + plan.strap.tap_center
        self.top.box("met1", x, self.array_y + plan.bar_y, self.replica_x + 100, self.array_y + plan.height)

    def _join_header(self):
        x1, x2 = self.column_right, self.header_x
        for net, y1, y2 in self.header.plan.rails:
            if net == "VDD":
                continue
            low, high = self.column_y + y1, self.column_y + y2
            spans = [(max(low, a), min(high, b)) for a, b in self._rail(net)]
            span = max(spans, key=lambda s: s[1] - s[0])
            if span[1] - span[0] < self.kit.rule("met2.width"):
                raise ValueError(f"{self.name}: the header's {net} rail meets no slice rail of its net")
            self.top.box("met2", x1, span[0], x2, span[1])

    # Supplies
    def _draw_straps(self):
        plan, top = self.plan, self.top
        vdd, vss = self.vdd_strap, self.vss_strap
        top.box("met3", 0, vdd[0], self.width, vdd[1])
        top.box("met3", 0, vss[0], self.column_right, vss[1])

        # Tie VSS up to the slices' lowest VSS rail in every strap column
        rail = min(self._rail("VSS"))
        y = (rail[0] + rail[1]) // 2 // 5 * 5
        for group in range(plan.groups + 1):
            x = self.column_x + plan.group_x(group) + plan.strap.tap_center
            top.box("met3", x - 200, vss[0], x + 200, y + 165)
            top.box("via2", x - 100, y - 100, x + 100, y + 100)

        # Tie VDD up to the header's VDD rail
        _, y1, y2 = self.header.plan.rails[0]
        y = self.column_y + (y1 + y2) // 2 // 5 * 5
        left, right = self.header_x + 600, self.header_x + self.header.width - 1200
        if right - left < 730:
            # A header too narrow for the tie beside its PD drop: its VDD rail runs on into the well space
            left, right = self.header_x - 700, self.header_x - 300
            top.box("met2", left, self.column_y + y1, self.header_x, self.column_y + y2)
        top.box("met3", left, vdd[0], right, y + 165)
        for x in range(left + 165, right - 164, 400):
            top.box("via2", x - 100, y - 100, x + 100, y + 100)

    # Pins
    def _draw_pins(self):
        top = self.top

        # Q down to the bottom edge
        for bit in range(self.config.bits):
            x = self.q_x(bit)
            top.box("met1", x - 130, 0, x + 130, self.column_y + 200)

        # Address lanes down to their tracks, and out to the left edge
        for name in self.addresses:
            x, y = self.inputs[name], self.tracks[name]
            top.box("met1", x - 70, y - TRACK_HALF, x + 70, self.decoder_bottom)
            top.box("met1", 0, y - TRACK_HALF, x + 70, y + TRACK_HALF)

        # PD on a met3 track along the top, down right of DET's run and across to the header's PD pad
        y, x = self.pd_y, self.pd_drop_x
        top.box("met3", 0, y - MET3_HALF, x + MET3_HALF, y + MET3_HALF)
        pad = self.column_y + self.header.plan.pd
        self._met3_run(x, pad, x, y)
        self._met3_run(self.pd_pad_x, pad, x, pad)
        top.box("via", self.pd_pad_x - 75, pad - 75, self.pd_pad_x + 75, pad + 75)
        self._via2(self.pd_pad_x, pad)

    @property
    def pd_y(self):
        return self.height - 800

    @property
    def pd_pad_x(self):
        """The header's PD pad, at the macro's right edge where the header is the widest block there."""
        return self.header_x + self.header.width - self.header.plan.node(0)

    @property
    def pd_drop_x(self):
        """Where PD comes down from its top track: over the pad, or a met3 space past DET's run for a narrow header."""
        return max(self.pd_pad_x, self.det_via[0] + 165 + self.kit.rule("met3.space") + MET3_HALF)

    def q_x(self, bit):
        return self.column_x + self.plan.column_x(4 * bit) + self.column.sense.q_x

    @property
    def det_via(self):
        """Where DET rises from the replica's detector drains to met3: on the bar under the second finger."""
        label = next((x, y) for _, text, x, y in self.replica.port_labels() if text == "DET")
        return self.replica_x + label[0] + self.plan.pitch.column, self.array_y + label[1]

    # The control's nets, through the channel at its right
    def _stub(self, net, x):
        """A met2 stub from the control's port of a net on its right edge to x."""
        y = self.control_ports[net]
        self.top.box("met2", self.control_right - 100, y - TRACK_HALF, x, y + TRACK_HALF)

    def _route_control(self):
        top = self.top
        right = self.column_x

        # Each track runs from its port to the rail of its net at the slices' edge, or to its other end
        for net in CHANNEL_TRACKS:
            x, port = self.channel_x[net], self.control_ports[net]
            end = self.channel_end(net)
            self._stub(net, x + 160)
            self._via1(x, port)
            if net != MET1_END:
                self._via1(x, end)
            top.box("met1", x - 130, min(port, end), x + 130, max(port, end))
            if net in SLICE_NETS:
                y = self.rail_y(net)
                if y != end:
                    self._via1(x, y)
                top.box("met2", x - 160, y - TRACK_HALF, right, y + TRACK_HALF)

        # VDDI: the control's top rail faces the slices' upper VDDI rail
        y1, y2 = max(self._rail("VDDI"), key=lambda span: span[1])
        port = self.control_ports["VDDI"]
        low, high = max(y1, port - 240), min(y2, port + 240)
        if high - low < self.kit.rule("met2.width"):
            raise ValueError(f"{self.name}: the control's VDDI rail does not face the slices' VDDI rail")
        top.box("met2", self.control_right - 100, low, right, high)

        # VSS and VDD down to their straps through met2 pads
        for net, strap in (("VSS", self.vss_strap), ("VDD", self.vdd_strap)):
            x, y = self.channel_x[net], self.channel_end(net)
            self._via2(x, y)
            top.box("met3", x - 165, min(y - 165, strap[0]), x + 165, max(y + 165, strap[1]))

        # The decoder's WLEN lane down to a met2 run across to its track
        x, y = self.inputs["WLEN"], self.channel_end("WLEN")
        top.box("met1", x - 70, y - 160, x + 70, self.decoder_bottom)
        self._via1(x, y)
        top.box("met2", x, y - TRACK_HALF, self.channel_x["WLEN"], y + TRACK_HALF)

        # The decoder's PCHB lane across to the PCHB track, which joins the slices' rail and the control
        x, y = self.inputs["PCHB"], self.channel_end("PCHB")
        top.box("met1", x - 70, y - TRACK_HALF, x + 70, self.decoder_bottom)
        top.box("met1", x - 70, y - TRACK_HALF, self.channel_x["PCHB"] + 130, y + TRACK_HALF)

        # EN from the left edge over the control on met3, down at its drop
        x, y = self.drop_x["EN"], self.control_ports["EN"]
        self._stub("EN", x + 185)
        self._via2(x, y)
        top.box("met3", 0, y - MET3_HALF, x + 165, y + MET3_HALF)

        # PD down from its top track
        x, y = self.drop_x["PD"], self.control_ports["PD"]
        self._stub("PD", x + 185)
        self._via2(x, y)
        self._met3_run(x, y, x, self.pd_y)

        # DET from the replica on met3, over the array and down over the decoder to the control's port
        # The detector's drain bar is 230 nm high, too low for a via's enclosure, so a met1 pad takes the via.
        dx, dy = self.det_via
        top.box("met1", dx - 160, dy - 130, dx + 160, dy + 130)
        top.box("via", dx - 75, dy - 75, dx + 75, dy + 75)
        self._via2(dx, dy)
        x, y = self.drop_x["DET"], self.control_ports["DET"]
        self._met3_run(x, dy, dx, dy)
        self._met3_run(x, y, x, dy)
        self._stub("DET", x + 185)
        self._via2(x, y)

    def rail_y(self, net):
        """The middle of the slices' lowest rail of a net, in the macro's y."""
        y1, y2 = min(self._rail(net))
        return (y1 + y2) // 2 // 5 * 5

    def channel_end(self, net):
        """Where a channel track ends away from its port: the slices' rail, a strap, or its run from the decoder."""
        ends = {"VSS": sum(self.vss_strap) // 2, "VDD": sum(self.vdd_strap) // 2,
                "WLEN": self.decoder_bottom - TRACK_PITCH * len(self.addresses),
                "PCHB": self.decoder_bottom - TRACK_PITCH * 2}
        return ends[net] if net in ends else self.rail_y(net)

    def control_terminals(self):
        """Where each net of the control leaves its right edge, as (net, metal, x, y)."""
        return [(net, "met2", self.control_right, y) for net, y in sorted(self.control_ports.items())]

    # Labels
    def port_labels(self):
        """Each label of the top cell as (metal, text, x, y), in the macro's nm."""
        labels = [("met1", f"A[{name[1:]}]", 100, self.tracks[name]) for name in self.addresses]
        labels += [("met3", "EN", 150, self.control_ports["EN"]), ("met3", "PD", 150, self.pd_y)]
        labels += [("met1", f"Q[{bit}]", self.q_x(bit), 100) for bit in range(self.config.bits)]
        labels += [("met3", "VDD", 150, STRAP // 2), ("met3", "VSS", 150, sum(self.vss_strap) // 2)]

        # Probes: sense enable, reset, mux outputs, replica bitline and the switched supply
        x = self.column_x - 100
        labels.append(("met2", "SAE", x, self.channel_end("SAE")))
        labels.append(("met2", "RST", x, self.channel_end("RST")))
        labels.append(("met2", "VDDI", x, self.control_ports["VDDI"]))
        labels += [("met1", text, self.column_x + lx, self.array_y + ly)
                   for metal, text, lx, ly in self.column.array.port_labels() if text.startswith("MO")]
        labels += [(metal, text, self.replica_x + lx, self.array_y + ly)
                   for metal, text, lx, ly in self.replica.port_labels() if text == "RBL"]
        return labels
