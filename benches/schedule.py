"""The cycle schedules of the whole-circuit benches, and their input waveforms.

One source of truth: benches/gen_stimuli.py writes the decks' PWL sources from these
lists, and the post scripts read the same lists to know what each cycle did and what Q
must be. A cycle starts at a CLK rising edge; its inputs change at 70% of the period, so
they are stable from 3 ns before the edge until 1 ns after the fall of a 60% clock.
"""

from dataclasses import dataclass

PERIOD = 10e-9          # 100 MHz
T_FIRST = 10e-9         # first CLK rise: after the supply ramp, with CLK low throughout
T_RAMP = 2e-9           # supply ramp, 0 to VDD, starting at T_RAMP_START
T_RAMP_START = 0.2e-9
EDGE = 0.1e-9           # 0-100% edge of every bench input (10-90% about 80 ps)
INPUT_AT = 0.7          # inputs change at this share of the period after the CLK rise
Q_SAMPLE = 0.95         # Q is judged at this share of a read cycle
WORDS = 64              # A[5:0]: A[5:2] row, A[1:0] column select
BITS = 4


@dataclass(frozen=True)
class Cycle:
    op: str             # "W" write, "R" read, "N" idle (CS low)
    addr: int = 0
    data: int = 0       # D for writes and idle cycles; the expected Q for reads
    duty: float = 0.6   # share of the period with CLK high
    timed: bool = False  # a read whose access and dV_BL count; it must flip every bit of Q
    we: int = None      # WE during an idle cycle (CS low); reads and writes set it themselves

    @property
    def row(self):
        return self.addr >> 2

    @property
    def select(self):
        return self.addr & 3

    @property
    def cs(self):
        return 0 if self.op == "N" else 1

    @property
    def we_level(self):
        if self.op == "N":
            return 1 if self.we is None else self.we
        return 1 if self.op == "W" else 0


def address(row, select):
    return (row << 2) | select


def checkerboard_words():
    """(row, select, value) of the pattern's 16 words.

    Bit i of a word is in column 4i + select, so a checkerboard word is all zeros or all
    ones, set by the parity of row + select. Selects go 0,0,0,0,1,1,1,1,... and the rows
    are ordered so that the value read goes 0,0,1,1,0,0,1,1: half of the reads turn Q
    over, as the energy budget assumes, and every row and select is covered once.
    """
    rows = (0, 2, 1, 3, 5, 7, 4, 6, 8, 10, 9, 11, 13, 15, 12, 14)
    words = [(row, k // 4, (row + k // 4) % 2) for k, row in enumerate(rows)]
    assert [value for _, _, value in words] == [(k // 2) % 2 for k in range(16)]
    return words


def pattern_cycles():
    """64 cycles at 60% duty: 16 words written, then read; then the inverse the same way."""
    cycles = []
    for inverse in (0, 1):
        words = [(address(r, s), (v ^ inverse) * 0xF) for r, s, v in checkerboard_words()]
        cycles += [Cycle("W", a, d, 0.6) for a, d in words]
        cycles += [Cycle("R", a, d, 0.6) for a, d in words]
    return cycles


LONGEST = address(15, 3)      # the read bench's address: last row, last select
COMPLEMENT = address(0, 0)    # its complement, holding the opposite data
SAME_COLUMN = address(0, 3)   # another row of LONGEST's columns


def read_cycles():
    """W1 R1 W0 R0 W1 R1 at the longest-path address at 40% duty, each timed read preceded
    by a read of the complementary address holding the opposite data; idle cycles (CS low,
    WE high, new address and data) after a read and after a write; then, at 60% duty, a
    write of one row followed at once by a read of another row of the same columns holding
    the opposite data, in both polarities. Each of these four kinds of timed read is timed
    in both states of the control's toggle flop (one_state_kinds)."""
    c = []
    for value in (1, 0, 1):
        d, o = value * 0xF, (1 - value) * 0xF
        if value == 0:
            # one idle cycle, so that the two W1 R1 take the two states of the flop
            c += [Cycle("N", COMPLEMENT, o, 0.4)]
        c += [Cycle("W", COMPLEMENT, o, 0.4), Cycle("W", LONGEST, d, 0.4),
              Cycle("R", COMPLEMENT, o, 0.4), Cycle("R", LONGEST, d, 0.4, timed=True)]
        if value == 0:
            # R0 and the two reads at 60% duty once more, each in the state opposite to its
            # other timing; the first write shifts them by one cycle, and the eight cycles
            # leave the state of the cycles after them as it was
            c += [Cycle("W", SAME_COLUMN, 0xF, 0.4),
                  Cycle("R", COMPLEMENT, 0xF, 0.4), Cycle("R", LONGEST, 0x0, 0.4, timed=True),
                  Cycle("W", LONGEST, 0x0, 0.6), Cycle("R", SAME_COLUMN, 0xF, 0.6, timed=True),
                  Cycle("W", SAME_COLUMN, 0x0, 0.6), Cycle("W", LONGEST, 0xF, 0.6),
                  Cycle("R", SAME_COLUMN, 0x0, 0.6, timed=True)]
    # After the loop LONGEST holds 1111 and COMPLEMENT 0000; Q is 1111.
    c += [Cycle("N", COMPLEMENT, 0xF, 0.4),          # idle after a read: must not write
          Cycle("R", COMPLEMENT, 0x0, 0.4),          # still 0000; Q turns over
          Cycle("W", LONGEST, 0x0, 0.4),
          Cycle("N", LONGEST, 0xF, 0.4),             # idle after a write: must not write
          Cycle("R", LONGEST, 0x0, 0.4)]             # still 0000
    # Precharge after a full-swing write, at the shortest low phase (60% duty).
    c += [Cycle("W", SAME_COLUMN, 0xF, 0.6), Cycle("W", LONGEST, 0x0, 0.6),
          Cycle("R", SAME_COLUMN, 0xF, 0.6, timed=True),
          Cycle("W", SAME_COLUMN, 0x0, 0.6), Cycle("W", LONGEST, 0xF, 0.6),
          Cycle("R", SAME_COLUMN, 0x0, 0.6, timed=True)]
    c += [Cycle("N", LONGEST, 0x0, 0.4, we=0)]       # a quiet last cycle to end on
    return c


def toggle_state(index, power_up):
    """The state of the control's address-delay flop (umars_ctrl's xff, its D its own
    inverse) in cycle `index`, after a power-up in state `power_up`. It toggles at every
    CLK rise, idle cycles too; WLEN rises 30-40 ps later in one state than in the other
    (read bench at tt, schematic control)."""
    return (power_up + index + 1) % 2


def timed_kind(cycles, index):
    """What a timed read repeats: the op, address, data and duty of the cycle before it,
    then its own address, data and duty."""
    if index < 1:
        raise ValueError(f"cycle {index}: a timed read needs a cycle before it")
    before, cycle = cycles[index - 1], cycles[index]
    return (before.op, before.addr, before.data, before.duty, cycle.addr, cycle.data, cycle.duty)


def one_state_kinds(cycles):
    """[[cycle, ...], ...]: the timed reads of each kind that is timed in one state of the
    toggle flop only. The flop powers up in either state, so a figure over the timed reads
    holds only when each kind is timed at an even and at an odd cycle."""
    found = {}
    for index, cycle in enumerate(cycles):
        if cycle.timed:
            found.setdefault(timed_kind(cycles, index), []).append(index)
    return sorted(reads for reads in found.values() if len({toggle_state(k, 0) for k in reads}) < 2)


def race_cycles():
    """Accesses whose every address bit flips from the one before (R6): rows 15 and 0,
    selects 3 and 0, so every predecoded line and select changes at each CLK rise; writes
    then reads of the data written (60% duty). Short, so that it runs with mismatch."""
    high, low = address(15, 3), address(0, 0)
    return [Cycle("W", high, 0xF, 0.6), Cycle("W", low, 0x0, 0.6),
            Cycle("R", high, 0xF, 0.6), Cycle("R", low, 0x0, 0.6)]


def cycle_start(index):
    return T_FIRST + index * PERIOD


def end_time(cycles):
    return cycle_start(len(cycles))


WALK_ADDRESSES = (0, 1, 2, 4, 8, 16, 32)
WALK_DATA = (0x5, 0xA, 0x3, 0xC, 0x6, 0x9, 0xE)


def walk_cycles():
    """A walking one on each address bit: distinct data written to addresses 0, 1, 2, 4,
    8, 16 and 32, then all seven read back (60% duty). Two addresses that the decoders
    merge, or a select line that drives the wrong column, read back another word's data."""
    writes = [Cycle("W", a, d, 0.6) for a, d in zip(WALK_ADDRESSES, WALK_DATA)]
    reads = [Cycle("R", a, d, 0.6) for a, d in zip(WALK_ADDRESSES, WALK_DATA)]
    return writes + reads


def powerup_cycles():
    """What a macro must do after any power-up state: with CLK low from time 0, write and
    read back two words of opposite data."""
    return [Cycle("W", LONGEST, 0xA, 0.6), Cycle("R", LONGEST, 0xA, 0.6),
            Cycle("W", COMPLEMENT, 0x5, 0.6), Cycle("R", COMPLEMENT, 0x5, 0.6)]
