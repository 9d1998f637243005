"""Channel router on a fixed track grid: met2 runs across, met1 runs up and down.

A channel is a band of horizontal met2 tracks, one per net, at a fixed pitch.
Each device terminal drops a met1 strip straight down or up to its own net's
track and lands on it with a via. At the end every net's tracks run left to a
vertical met1 trunk of that net, so nets that meet in several channels are
joined there and the ports get a place for their labels.
"""

from dataclasses import dataclass, field

from .sky130 import metal_strip_width, min_length, via_stack


@dataclass
class Track:
    net: str
    y: int
    column: str
    xs: list = field(default_factory=list)


@dataclass
class Channel:
    bottom: int
    top: int
    tracks: dict


class Router:
    def __init__(self, canvas):
        self.canvas = canvas
        self.via_half = canvas["via.1a"] // 2
        self.landing = self.via_half + canvas["via.5a"]
        self.track_width = canvas["via.1a"] + 2 * canvas["m2.4"]
        self.pitch = self.track_width + canvas["m2.2"]
        self.strip = metal_strip_width(canvas)
        self.column_pitch = self.strip + canvas["m1.2"]
        self.tracks = []
        self.columns = {}
        self.joins = []

    def channel(self, bottom, nets, column="main"):
        tracks = {}
        for index, net in enumerate(nets):
            track = Track(net, bottom + self.landing + index * self.pitch, column)
            tracks[net] = track
            self.tracks.append(track)
        top = bottom + 2 * self.landing + (len(nets) - 1) * self.pitch
        return Channel(bottom, top, tracks)

    def height(self, count):
        return 2 * self.landing + (count - 1) * self.pitch

    def connect(self, terminal, channel):
        track = channel.tracks[terminal.net]
        x = (terminal.x1 + terminal.x2) // 2
        if track.y < terminal.y1:
            bottom, top = track.y - self.landing, terminal.y2
        else:
            bottom, top = terminal.y1, track.y + self.landing
        self.canvas.box("met1", terminal.x1, bottom, terminal.x2, top)
        via_stack(self.canvas, x, track.y)
        track.xs.append(x)

    def tie(self, track, x):
        """Land a track on met1 that is already drawn under it (a tap ring)."""
        via_stack(self.canvas, x, track.y)
        track.xs.append(x)

    def column(self, name, right, nets):
        """Reserve trunks for the nets, packed leftwards from the right edge."""
        self.columns[name] = {net: right - self.strip // 2 - index * self.column_pitch
                              for index, net in enumerate(nets)}
        return self.column_width(len(nets))

    def column_width(self, count):
        return count * self.column_pitch - self.canvas["m1.2"]

    def join(self, name, bus):
        """Run every trunk of a column down to its own track in a bus channel."""
        for net, x in self.columns[name].items():
            via_stack(self.canvas, x, bus.tracks[net].y)
            bus.tracks[net].xs.append(x)
            self.joins.append((name, net, bus.tracks[net].y))

    def finish(self):
        """Draw the tracks out to their trunks, then the trunks; returns each trunk's span."""
        canvas = self.canvas
        extend = self.via_half + canvas["m2.5"]
        half = self.track_width // 2
        reach = {}
        for track in self.tracks:
            if not track.xs:
                continue
            trunk = self.columns[track.column][track.net]
            via_stack(canvas, trunk, track.y)
            canvas.box("met2", min(trunk, *track.xs) - extend, track.y - half,
                       max(trunk, *track.xs) + extend, track.y + half)
            reach.setdefault((track.column, track.net), []).append(track.y)
        for name, net, y in self.joins:
            reach.setdefault((name, net), []).append(y)

        spans = {}
        for (name, net), ys in reach.items():
            x = self.columns[name][net]
            bottom, top = min(ys) - self.landing, max(ys) + self.landing
            top = bottom + min_length(canvas, self.strip, canvas.areas["m1.6"], top - bottom)
            canvas.box("met1", x - self.strip // 2, bottom, x + self.strip // 2, top)
            spans[(name, net)] = (x, bottom, top)
        return spans
