"""Bench cycle sequences and the expected port outputs"""

from dataclasses import dataclass, field

BITS = 4
ROWS = 16
PERIOD = 10e-9
FIRST_EDGE = 5e-9
INPUT_DELAY = 0.5e-9
EDGE = 100e-12
SAMPLE_AFTER = 4.0e-9


@dataclass(frozen=True)
class Cycle:
    """One clock cycle of both ports; None leaves a port idle."""

    a_read: int = None
    a_write: int = None
    a_data: tuple = None
    b_read: int = None

    def __post_init__(self):
        if self.a_read is not None and self.a_write is not None:
            raise ValueError("port A cannot read and write in one cycle")
        if (self.a_write is None) != (self.a_data is None):
            raise ValueError("a write needs exactly one data word")
        for row in (self.a_read, self.a_write, self.b_read):
            if row is not None and not 0 <= row < ROWS:
                raise ValueError(f"row {row} out of range")
        if self.a_data is not None and len(self.a_data) != BITS:
            raise ValueError(f"data word {self.a_data} is not {BITS} bits")


@dataclass
class Check:
    """One expected bit on one port, sampled SAMPLE_AFTER a rising edge."""

    cycle: int
    port: str
    bit: int
    value: int


def checkerboard(row, inverted=False):
    word = tuple((row + bit) % 2 for bit in range(BITS))
    if inverted:
        word = tuple(1 - value for value in word)
    return word


def write_phase(words):
    """Write every row on port A while port B reads.

    On even rows port B reads the row being written (its bits are undefined),
    and on odd rows it reads the row written one cycle earlier, so every
    same-word write is read back on port B in the next cycle.
    """
    cycles = []
    for row in range(ROWS):
        b_row = row if row % 2 == 0 else row - 1
        cycles.append(Cycle(a_write=row, a_data=words(row), b_read=b_row))
    return cycles


def read_phase():
    """Read every row on both ports; both ports meet on rows 0 and 8."""
    return [Cycle(a_read=row, b_read=(ROWS - row) % ROWS) for row in range(ROWS)]


def march_up(new):
    """March element up on port A: read each row, then write it with new data.

    Port B reads each row beside port A's read and again in the next cycle,
    when exactly the rows below it hold new data.
    """
    cycles = []
    for row in range(ROWS):
        cycles.append(Cycle(a_read=row, b_read=row))
        cycles.append(Cycle(a_write=row, a_data=new(row), b_read=(row - 1) % ROWS))
    return cycles


def read_down():
    """Read every row on both ports, port A from the top and port B from the bottom."""
    return [Cycle(a_read=ROWS - 1 - step, b_read=step) for step in range(ROWS)]


def pattern():
    """Checkerboard written, marched to its complement, and read back."""
    cycles = write_phase(checkerboard)
    cycles += march_up(lambda row: checkerboard(row, inverted=True))
    cycles += read_down()
    return cycles


def preload_checkerboard():
    return {row: checkerboard(row) for row in range(ROWS)}


def bounce():
    """Read the preloaded checkerboard on both ports, every output toggling."""
    return read_phase(), preload_checkerboard()


def power():
    """Both ports read alternating data every cycle."""
    cycles = [Cycle(a_read=row, b_read=(row + 1) % ROWS) for row in range(8)]
    return cycles, preload_checkerboard()


@dataclass(frozen=True)
class Standby:
    """One standby state of the leakage bench, set through deck parameters."""

    output: int
    data: int
    inverted: bool

    def parameters(self):
        return {"out_level": self.output, "din_level": self.data, "flip": int(self.inverted)}


def standby_states():
    """Both output levels against both data-latch levels, each array state twice."""
    return [Standby(0, 0, False), Standby(0, 1, True), Standby(1, 0, True), Standby(1, 1, False)]


def leakage():
    """Clock stopped low from the start, array preloaded with the checkerboard.

    The output level, the level on A_DIN and the array's complement are deck
    parameters, so one deck runs every standby state.
    """
    return [], preload_checkerboard()


ACCESS_ROW = 15
ACCESS_OTHER = 7


def access():
    """Reads and writes of one row, each read toggling every output it is timed on.

    Row 15 and row 14 hold opposite checkerboard words, as do rows 7 and 6.
    """
    row, other = ACCESS_ROW, ACCESS_OTHER
    complement = checkerboard(row, inverted=True)
    cycles = [
        Cycle(a_read=row - 1, b_read=row - 1),
        Cycle(a_read=row, b_read=row),
        Cycle(a_read=row - 1, b_read=other - 1),
        Cycle(a_write=row, a_data=complement, b_read=other),
        Cycle(a_write=row, a_data=checkerboard(row), b_read=row),
        Cycle(a_read=row, b_read=row),
        Cycle(a_read=other - 1, b_read=row - 1),
    ]
    return cycles, preload_checkerboard()


SEQUENCES = {
    "access": access,
    "pattern": lambda: (pattern(), {}),
    "bounce": bounce,
    "power": power,
    "leakage": leakage,
}


def expected(cycles, start=None):
    """Run the cycles on a behavioural array and list the checked bits.

    Port B's bits are left out where port A writes the same word in that
    cycle, because the value that port B returns there is undefined.
    """
    array = {row: None for row in range(ROWS)}
    if start is not None:
        array.update(start)
    checks = []
    for index, cycle in enumerate(cycles):
        if cycle.a_read is not None:
            checks += _read_checks(array, cycle.a_read, index, "a")
        if cycle.b_read is not None and cycle.b_read != cycle.a_write:
            checks += _read_checks(array, cycle.b_read, index, "b")
        if cycle.a_write is not None:
            array[cycle.a_write] = cycle.a_data
    return checks


def _read_checks(array, row, index, port):
    word = array[row]
    if word is None:
        raise ValueError(f"cycle {index} reads row {row} on port {port} before it is written")
    return [Check(index, port, bit, word[bit]) for bit in range(BITS)]


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def stop_time(cycles):
    return edge_time(len(cycles)) + PERIOD / 2
