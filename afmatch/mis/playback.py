import dataclasses

from .sweep import MisError, _deciding_offset, bound, run_points


# PLAYBACK

@dataclasses.dataclass
class Played:
    key: str
    slew: float
    load: float
    skew: float
    predicted: float                # ps from the request input
    measured: float
    deciding_delay: float           # ps from the deciding input, measured
    separation: float               # ps between the predictions at +skew and -skew

    @property
    def error(self):
        return self.measured - self.predicted

    @property
    def allowed(self):
        return bound(self.deciding_delay)

    @property
    def passed(self):
        return abs(self.error) <= self.allowed


def worst(played):
    """The playback point furthest past its bound, as a share of the bound."""
    if not played:
        raise MisError("no playback point was run")
    return max(played, key=lambda item: abs(item.error) / item.allowed)


SKEW_CHOICES = [11.25, -13.75, 16.25, -18.75, 26.25, -33.75, 46.25, -53.75, 66.25, -73.75]


def choose_skews(model, pair, slew, load, window):
    """One positive and one negative skew, at least 10 ps from zero, inside the window and off the sweep, where
    the predictions at +s and -s lie more than twice the bound apart, so a mirrored skew axis misses."""
    chosen = {}
    swept = set(model.skews(pair.key))
    for skew in SKEW_CHOICES:
        sign = skew > 0
        if sign in chosen or skew in swept or not window[0] <= skew <= window[1]:
            continue
        if not min(swept) <= -skew <= max(swept):
            continue
        here = model.predict(pair.key, skew, slew, load)
        there = model.predict(pair.key, -skew, slew, load)
        offset = max(0.0, skew) if pair.deciding == "later" else min(0.0, skew)
        if abs(here - there) > 2 * bound(here - offset):
            chosen[sign] = skew
    return sorted(chosen.values())


def playback(context, model, pairs, singles, places, window):
    """Run the back segment at unseen skews at each (join slew, load) of places and compare with the side model."""
    wanted, notes = {}, []
    for pair in pairs:
        if not pair.switches:
            continue
        for slew, load in places[pair.key]:
            skews = choose_skews(model, pair, slew, load, window)
            if len(skews) < 2:
                notes.append(f"{pair.key} at {slew:g} ps and {load:g} fF: no skew on one side separates +s from -s "
                             f"by twice the bound")
            wanted[pair, slew, load] = skews
    found = run_points(context, pairs, singles, wanted, "playback")
    played = []
    for (pair, slew, load), skews in wanted.items():
        for sample in found.get((pair.key, slew, load), []):
            offset = _deciding_offset(pair, sample)
            played.append(Played(pair.key, slew, load, sample.skew, model.predict(pair.key, sample.skew, slew, load),
                                 sample.from_request, sample.from_request - offset,
                                 abs(model.predict(pair.key, sample.skew, slew, load)
                                     - model.predict(pair.key, -sample.skew, slew, load))))
    return played, notes
