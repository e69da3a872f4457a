"""Control waveforms of the pixel's frame sequence, written as ngspice PWL sources."""

import dataclasses

EDGE = 1e-9
CLOCK = 100e-9
DAC_CYCLE = 200e-9
NINIT_LEAD = 10e-9
NINIT_HOLD = 80e-9
COUNT_SETTLE = 100e-9
BITS = 10


@dataclasses.dataclass
class Phase:
    """One communication phase: shift a word in (and the last count out), then convert it."""

    start: float
    word: int
    cal: int

    @property
    def shift_edges(self):
        return [self.start + COUNT_SETTLE + k * CLOCK + CLOCK / 2 for k in range(BITS)]

    @property
    def dac_start(self):
        return self.start + COUNT_SETTLE + BITS * CLOCK

    @property
    def end(self):
        return self.dac_start + BITS * DAC_CYCLE


@dataclasses.dataclass
class Window:
    """One measured acquisition: the communication before it, its count window and the
    communication that shifts its count out."""

    before: Phase
    count: tuple
    reader: Phase

    @property
    def read_times(self):
        """Times at which qout holds bit k, just before the k-th shift edge."""
        return [edge - 10e-9 for edge in self.reader.shift_edges]


@dataclasses.dataclass
class Schedule:
    """Communication A, a first acquisition, communication B, the measured acquisition, and
    communication C, which reads the count out. B refreshes the hold named by last_refresh and A
    the one named by first_refresh, by default the other one. With then_refresh, C also
    refreshes that hold and a second measured acquisition follows, read out by communication D."""

    offset_word: int
    gain_word: int
    acquisition: float = 96e-6
    warm_up: float = 200e-9
    first_acquisition: float = 1e-6
    last_refresh: str = "gain"
    first_refresh: str = ""
    then_refresh: str = ""

    def __post_init__(self):
        for word in (self.offset_word, self.gain_word):
            if not 0 <= word < 2**BITS:
                raise ValueError(f"word {word} is not a {BITS}-bit code")
        holds = {"offset": (self.offset_word, 0), "gain": (self.gain_word, 1)}
        first_refresh = self.first_refresh or ("gain" if self.last_refresh == "offset" else "offset")
        refreshes = [first_refresh, self.last_refresh, *([self.then_refresh] if self.then_refresh else [])]
        for name in refreshes:
            if name not in holds:
                raise ValueError(f"a refresh of {name!r}, not offset or gain")
        self.phases, self.counts = [], []
        start = self.warm_up
        for k, name in enumerate(refreshes):
            self.phases.append(Phase(start, *holds[name]))
            begin = self.phases[-1].end + 20e-9
            self.counts.append((begin, begin + (self.acquisition if k else self.first_acquisition)))
            start = self.counts[-1][1]
        self.readout = Phase(start, 0, 0)
        self.first, self.second = self.phases[:2]
        self.first_count, self.count = self.counts[:2]
        readers = [*self.phases[2:], self.readout]
        self.windows = [Window(self.phases[k], self.counts[k], readers[k - 1]) for k in range(1, len(self.phases))]
        self.stop = self.readout.dac_start

    def waveforms(self):
        level = {name: [(0.0, 0)] for name in ("count", "ninit", "clk", "edac", "cal", "phi1", "phi2", "qin")}

        def step(name, time, value):
            last = level[name][-1]
            if last[1] != value:
                level[name] += [(time, last[1]), (time + EDGE, value)]

        def pulse(name, start, width):
            step(name, start, 1)
            step(name, start + width, 0)

        step("ninit", 100e-9, 1)
        for phase in (*self.phases, self.readout):
            step("cal", phase.start + 20e-9, phase.cal)
            for k, edge in enumerate(phase.shift_edges):
                step("qin", edge - CLOCK / 2, (phase.word >> k) & 1)
                pulse("clk", edge, CLOCK / 2)
            if phase is self.readout:
                continue
            step("edac", phase.dac_start, 1)
            for k in range(BITS):
                begin = phase.dac_start + k * DAC_CYCLE
                pulse("phi1", begin + 10e-9, 80e-9)
                pulse("phi2", begin + 100e-9, 80e-9)
                pulse("clk", begin + 185e-9, 10e-9)
            step("edac", phase.end - 5e-9, 0)
        for rise, fall in self.counts:
            step("ninit", rise - NINIT_LEAD, 0)
            step("count", rise, 1)
            step("ninit", rise + NINIT_HOLD, 1)
            step("count", fall, 0)
        return level


def pwl(points, scale):
    pairs = " ".join(f"{time * 1e9:.3f}n {{{value}*{scale}}}" if value else f"{time * 1e9:.3f}n 0" for time, value in points)
    return f"pwl({pairs})"


def deck_lines(schedule, supply="vdd"):
    lines = []
    for name, points in schedule.waveforms().items():
        lines.append(f"v{name} {name}_source 0 {pwl(points, supply)}")
        lines.append(f"r{name} {name}_source {name} 100")
    return lines
