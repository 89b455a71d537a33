"""Rows, channels and trunks shared by the drawn OTA cells."""

from collections import defaultdict
from dataclasses import dataclass

import devices as dv

# routing grid, um
TRACK = 0.32
PITCH = 0.7
MARGIN = 0.6
TRUNK = 0.4
TRUNK_PITCH = 0.8
CAP_GAP = 1.5
# met3 of another net keeps 1.2 um from a MIM's bottom plate (capm.2b) and 1.34 um from its capm
PLATE_GAP = 1.3


def halves(rows):
    """Unit lists of every row, with the switches of tg_n and tg_p split into their two halves."""
    split = []
    for name, left, core, right in rows:
        half = ".n" if name == "tg_n" else ".p" if name == "tg_p" else ""
        split.append((name, [u + half for u in left], [u + half for u in core], [u + half for u in right]))
    return split


def transistor_requests(rows, model):
    """Generator requests of every transistor unit in rows; model(unit) gives its model, finger w, l and nf."""
    units = sorted({u for _, left, core, right in rows for u in left + core + right})
    return {u: dv.mos_request(*model(u)[:4]) for u in units}


def widen(spans, net, x0, x1):
    low, high = spans.get(net, (x0, x1))
    spans[net] = (min(low, x0), max(high, x1))


@dataclass
class Row:
    """A placed transistor row: its S/D channel is index, its gate channel index + 1."""
    index: int
    y: float
    height: float
    half: float
    units: list
    gate_nets: list
    gate_spans: dict


class Router:
    """Channels of met2 tracks between the rows, and the met3 trunks that join them.

    Each cell keeps a few drawing habits of its own. p_left draws the p net of a pair left of the axis
    (else the n net), paths draws met1 drops as paths with square ends (else as boxes that end on the
    track), mirror_right mirrors the units right of a core, left_gaps is the number of gaps between
    neighbouring units left of a core (right of it there are two), and via3_drop is the distance from
    a MIM's bottom plate down to its top-plate via3.
    """

    def __init__(self, layout, top, pairs, p_left, paths, mirror_right, left_gaps, via3_drop):
        self.layout, self.top = layout, top
        self.pairs = pairs
        self.twins = {**pairs, **{n: p for p, n in pairs.items()}}
        self.p_left = p_left
        self.paths = paths
        self.mirror_right = mirror_right
        self.left_gaps = left_gaps
        self.via3_drop = via3_drop
        self.points = defaultdict(list)   # (channel, net) -> x of every via on that track
        self.tracks = {}                  # (channel, net) -> y
        self.first_pad = {}               # net -> (x, y) of a met1 pad in the top cell
        self.stacked = defaultdict(int)   # p net -> channels so far in which its pair could not share a lane
        self.met3 = []                    # (x, y0, y1) of every vertical met3 piece
        self.plates = []                  # met3 bottom plates that trunks pass
        self.cores = []                   # (y0, y1, half width) of the mirrored core of every row
        self.beside = []                  # boxes of the units left and right of the cores
        self.y = 0.0

    def box(self, layer, x0, y0, x1, y1):
        dv.box(self.layout, self.top, layer, x0, y0, x1, y1)

    # channels and drops

    def channel(self, index, nets, spans, row_above):
        """Lanes of one channel, those of pairs next to the row so that both nets see the same neighbours."""
        nets = list(dict.fromkeys(nets))
        lanes, paired = [], []
        for net in nets:
            twin = self.twins.get(net)
            if twin not in nets:
                lanes.append([net])
            elif net in self.pairs:
                left, right = (net, twin) if self.p_left else (twin, net)
                # twins on opposite halves share one lane
                if spans[left][1] < 0 < spans[right][0]:
                    paired.append([left, right])
                else:
                    # stacked twins take turns on the upper lane from one channel to the next
                    self.stacked[net] += 1
                    paired += [[left], [right]] if self.stacked[net] % 2 else [[right], [left]]
        lanes = lanes + paired if row_above else paired + lanes
        for k, lane in enumerate(lanes):
            for net in lane:
                self.tracks[(index, net)] = self.y + MARGIN + k * PITCH
        self.y += 2 * MARGIN + max(len(lanes) - 1, 0) * PITCH

    def drop(self, index, net, x, y_from, width):
        """met1 from a device terminal to its track, with a via1 on the track."""
        # Snap to the grid, so that a gate centred on the axis counts as on it and its lane as crossing it.
        x = round(x, 3)
        y_track = self.tracks[(index, net)]
        if self.paths:
            dv.wire(self.layout, self.top, dv.MET1, [(x, y_track), (x, y_from)], width)
        else:
            self.box(dv.MET1, x - width / 2, y_track, x + width / 2, y_from)
        dv.via1(self.layout, self.top, x, y_track)
        self.points[(index, net)].append(x)
        self.first_pad.setdefault(net, (x, y_track))

    def join_mim(self, index, nets, mim):
        """Top and bottom plate of a placed MIM down to their tracks in channel index."""
        top_net, bottom_net = nets

        # bottom plate: met3 down from the side away from the top plate
        x_bottom = mim.bottom.right - 0.5 if mim.top.center().x < mim.bottom.center().x else mim.bottom.left + 0.5
        y_track = self.tracks[(index, bottom_net)]
        self.box(dv.MET3, x_bottom - 0.2, y_track, x_bottom + 0.2, mim.bottom.bottom + 0.1)
        dv.via2(self.layout, self.top, x_bottom, y_track)
        self.met3.append((x_bottom, y_track - 0.2, mim.bottom.top))
        self.points[(index, bottom_net)].append(x_bottom)

        # top plate: met4 past the bottom plate's edge, then via3 and met3
        x_top = mim.top.center().x
        y_via3 = mim.bottom.bottom - self.via3_drop
        self.box(dv.MET4, x_top - 0.2, y_via3 - 0.2, x_top + 0.2, mim.top.bottom + 0.1)
        dv.via3(self.layout, self.top, x_top, y_via3)
        y_track = self.tracks[(index, top_net)]
        self.box(dv.MET3, x_top - 0.2, y_track, x_top + 0.2, y_via3)
        dv.via2(self.layout, self.top, x_top, y_track)
        self.met3.append((x_top, y_track - 0.2, y_via3 + 0.2))
        self.points[(index, top_net)].append(x_top)

    # transistor rows

    def place_row(self, units, cell_of, gap):
        """x centre and mirror flag of every unit with the core centred on x = 0, and the core's half width."""
        left, core, right = units
        width = {u: cell_of[u].dbbox().width() for u in left + core + right}
        x_left = -(sum(width[u] for u in core) + gap * (len(core) - 1)) / 2
        placement, x = [], x_left
        for k, unit in enumerate(core):
            placement.append((unit, x + width[unit] / 2, k >= (len(core) + 1) // 2))
            x += width[unit] + gap
        x -= gap
        for unit in right:
            x += 2 * gap
            placement.append((unit, x + width[unit] / 2, self.mirror_right))
            x += width[unit]
        x = x_left - (2 - self.left_gaps) * gap
        for unit in reversed(left):
            x -= self.left_gaps * gap + width[unit]
            placement.insert(0, (unit, x + width[unit] / 2, False))
        return placement, -x_left

    def open_row(self, index, placement, half, cell_of, nets_of, extra_nets=()):
        """S/D channel below the row, then the transistors with their bottoms aligned."""
        sd_nets, gate_nets, sd_spans, gate_spans = [], [], {}, {}
        for unit, x, _ in placement:
            a, b, g, body = nets_of(unit)
            x0, x1 = x - cell_of[unit].dbbox().width() / 2, x + cell_of[unit].dbbox().width() / 2
            sd_nets += [a, b, body]
            for net in (a, b, body):
                widen(sd_spans, net, x0, x1)
            if g not in (a, b):
                gate_nets.append(g)
                widen(gate_spans, g, x0, x1)
        self.channel(index, sd_nets + list(extra_nets), sd_spans, True)

        y_row = self.y + 0.3
        units, counts = [], defaultdict(int)
        for unit, x, mirror in placement:
            cell = cell_of[unit]
            name = f"{unit}.{counts[unit]}"
            counts[unit] += 1
            placed = dv.place_mos(self.layout, self.top, cell, name, x, y_row + cell.dbbox().height() / 2, mirror)
            units.append((unit, placed, nets_of(unit)))
        height = max(cell_of[u].dbbox().height() for u, _, _ in placement)
        return Row(index, y_row, height, half, units, gate_nets, gate_spans)

    def close_row(self, row):
        """Gate channel above the row, gate bars, diode ties, drops to the tracks below and gate rises."""
        self.cores.append((row.y, row.y + row.height, row.half))
        self.beside.extend(placed.box for _, placed, _ in row.units if abs(placed.box.center().x) > row.half)
        self.y = row.y + row.height + 0.3
        self.channel(row.index + 1, row.gate_nets, row.gate_spans, False)

        for unit, placed, (a, b, g, body) in row.units:
            gates = placed.gates
            # A diode's gate bar is stretched over its own stripes, because a single gate pad
            # ends short of the drain stripe.
            tied = [s for k, s in enumerate(placed.stripes) if (a, b)[k % 2] == g]
            x0 = min([gates[0].left] + [s.x - s.width / 2 for s in tied])
            x1 = max([gates[-1].right] + [s.x + s.width / 2 for s in tied])
            bar = (x0, gates[0].bottom, x1, gates[0].top)
            self.box(dv.MET1, *bar)
            for k, stripe in enumerate(placed.stripes):
                net = a if k % 2 == 0 else b
                self.drop(row.index, net, stripe.x, stripe.bottom + 0.1, stripe.width)
                if net == g:
                    self.box(dv.MET1, stripe.x - stripe.width / 2, stripe.top - 0.1, stripe.x + stripe.width / 2, bar[1] + 0.1)
            self.drop(row.index, body, placed.ring.x, placed.ring.bottom + 0.1, placed.ring.width)
            if g not in (a, b):
                # a path starts at the bar's top edge and its square end reaches into the bar
                self.drop(row.index + 1, g, (x0 + x1) / 2, bar[3] if self.paths else bar[1], 0.26)

    # capacitor row

    def cap_row(self, index, order, cell_of, caps, lift, mirrored, centred):
        """MIMs in a row above their own channel, the first centred of them spread evenly about the axis."""
        widths = [cell_of[name].dbbox().width() for name in order]
        x = -(sum(widths[:centred]) + CAP_GAP * (centred - 1)) / 2
        spans, centres = {}, []
        for name, width in zip(order, widths):
            for net in caps[name]:
                widen(spans, net, x, x + width)
            centres.append(x + width / 2)
            x += width + CAP_GAP
        self.channel(index, [net for name in order for net in reversed(caps[name])], spans, True)
        self.y += lift
        for name, x in zip(order, centres):
            cell = cell_of[name]
            mirror = name in mirrored
            x0 = x + cell.dbbox().center().x if mirror else x - cell.dbbox().center().x
            mim = dv.place_mim(self.layout, self.top, cell, name, x0, self.y - cell.dbbox().bottom, mirror)
            self.join_mim(index, caps[name], mim)

    # trunks, tracks and ports

    def finish(self, ports):
        self.trunks()
        self.met2_tracks()
        for port in ports:
            dv.label(self.layout, self.top, port, *self.first_pad[port])

    def trunks(self):
        """met3 trunks between channels, each near the mean x of its net's vias.

        The two nets of a pair get trunks mirrored about the axis. Any other trunk runs on the axis or
        outside the core of every row it passes, because one beside a single branch loads that branch
        alone. Supplies reach every row anyway and leave the axis to signals.
        """
        channels_of = defaultdict(list)
        for (index, net), xs in self.points.items():
            channels_of[net].append(index)
        shared = [net for net in channels_of if len(channels_of[net]) > 1]
        left_side = set(self.pairs) if self.p_left else set(self.pairs.values())

        def span(net):
            ys = [self.tracks[(index, net)] for index in channels_of[net]]
            return min(ys) - 0.2, max(ys) + 0.2

        def free(x, y0, y1):
            apart = all(abs(x - other) >= TRUNK + 0.3 or y1 + 0.3 <= a or y0 - 0.3 >= b for other, a, b in self.met3)
            return apart and all(x + TRUNK / 2 + PLATE_GAP <= plate.left or x - TRUNK / 2 - PLATE_GAP >= plate.right
                                 or y1 + PLATE_GAP <= plate.bottom or y0 - PLATE_GAP >= plate.top for plate in self.plates)

        def clear(x, y0, y1):
            """No unit beside a core and no one-sided lane of a single net under a pair trunk at x."""
            for unit in self.beside:
                if unit.left - TRUNK / 2 - 0.3 < x < unit.right + TRUNK / 2 + 0.3 and y0 < unit.top and y1 > unit.bottom:
                    return False
            for (index, net), xs in self.points.items():
                if net not in self.twins and not min(xs) <= 0 <= max(xs) and y0 < self.tracks[(index, net)] < y1:
                    if min(xs) - TRUNK < x < max(xs) + TRUNK:
                        return False
            return True

        def outside(y0, y1):
            half = max([h for a, b, h in self.cores if a < y1 and b > y0], default=0)
            return (half + TRUNK + 0.3) // TRUNK_PITCH * TRUNK_PITCH + TRUNK_PITCH

        for net in sorted(shared, key=lambda n: (n in self.twins, n in ("vdd", "vss"), -len(channels_of[n]), n)):
            twin = self.twins.get(net)
            if twin in shared and net not in left_side:
                continue
            group = [net, twin] if twin in shared else [net]
            xs = [x for index in channels_of[net] for x in self.points[(index, net)]]
            centre = round(sum(xs) / len(xs) / TRUNK_PITCH) * TRUNK_PITCH
            if len(group) == 2:
                candidates = [centre + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1) for step in range(400)]
                candidates = [x for x in candidates if x < 0]
                candidates.sort(key=lambda x: not (clear(x, *span(net)) and clear(-x, *span(net))))
            else:
                edge = outside(*span(net))
                candidates = sorted((side * (edge + k * TRUNK_PITCH) for k in range(100) for side in (-1, 1)),
                                    key=lambda x: abs(x - centre))
                if min(xs) < 0 < max(xs):
                    candidates.insert(0, 0.0)
            for x_trunk in candidates:
                places = list(zip(group, (x_trunk, -x_trunk)))
                if all(free(x, *span(name)) for name, x in places):
                    break
            else:
                raise RuntimeError(f"no room for the met3 trunk of {net}")

            for name, x in places:
                y0, y1 = span(name)
                self.met3.append((x, y0, y1))
                self.box(dv.MET3, x - TRUNK / 2, y0, x + TRUNK / 2, y1)
                for index in channels_of[name]:
                    dv.via2(self.layout, self.top, x, self.tracks[(index, name)])
                    self.points[(index, name)].append(x)

    def met2_tracks(self):
        """Tracks of a pair in one channel mirrored to equal length, any other track across the axis
        made symmetric about it as far as the pairs reach."""
        reach = defaultdict(float)
        for (index, net), xs in self.points.items():
            if net in self.twins:
                reach[index] = max([reach[index]] + [abs(x) for x in xs])
        for (index, net), xs in self.points.items():
            low, high = min(xs), max(xs)
            twin = self.points.get((index, self.twins.get(net)))
            if twin:
                low, high = min(low, -max(twin)), max(high, -min(twin))
            elif low <= 0 <= high:
                low, high = min(low, -min(high, reach[index])), max(high, min(-low, reach[index]))
            if high > low:
                y_track = self.tracks[(index, net)]
                self.box(dv.MET2, low - TRACK / 2, y_track - TRACK / 2, high + TRACK / 2, y_track + TRACK / 2)
