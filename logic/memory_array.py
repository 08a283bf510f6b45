"""Behavioural 16 x 64 array behind the controller, with its timing from the model."""

COLUMNS = 8
WATCHED = ("wl_en", "rd", "pre_b", "wen", "ra", "wsel", "rsel_b", "wd")

# the read legs close at about 0.6 of the access time in the whole circuit (1.17 of 1.92 ns
# at tt, 1.71 of 2.86 ns at ss), which sets when the array raises rsel_off
RSEL_OFF_SHARE = 0.6


class ArrayError(ValueError):
    pass


def bits(text):
    """Bits of a vector as printed, most significant first, turned least significant first with None where unknown."""
    return [int(bit) if bit in "01" else None for bit in reversed(text.strip().lower())]


def number(text):
    found = bits(text)
    if None in found:
        return None
    return sum(bit << index for index, bit in enumerate(found))


class Array:
    def __init__(self, access_ns):
        if not 0 < access_ns < 5:
            raise ArrayError(f"access time of {access_ns} ns does not fit the 5 ns high phase")
        self.access_ns = access_ns
        self.rsel_off_ns = RSEL_OFF_SHARE * access_ns
        self.words = {}
        self.violations = []
        self.active = set()
        self.outputs = None
        self.pulse_start = None
        self.pulse_row = None
        self.read_column = None
        self.sensed = False
        self.rsel_off = 0
        self.writing = False
        self.dout = []
        self.writes = 0
        self.reads = 0

    def flag(self, time_ns, condition, message):
        """Count a condition once each time it sets in."""
        if condition and message not in self.active:
            self.active.add(message)
            self.violations.append((time_ns, message))
        elif not condition:
            self.active.discard(message)

    def update(self, time_ns, snapshot):
        """Take the controller's outputs once a time step has settled."""
        missing = [name for name in WATCHED if name not in snapshot]
        if missing:
            raise ArrayError(f"no value for {missing[0]}")
        now = {name: bits(snapshot[name]) for name in WATCHED}
        widths = {"ra": 4, "wsel": COLUMNS, "rsel_b": COLUMNS, "wd": 8}
        for name, value in now.items():
            if len(value) != widths.get(name, 1):
                raise ArrayError(f"{name} has {len(value)} bits")
        before = self.outputs
        self.outputs = now

        wl_en, rd, pre_b, wen = (now[name][0] for name in ("wl_en", "rd", "pre_b", "wen"))
        row = number(snapshot["ra"])
        write_columns = [column for column, bit in enumerate(now["wsel"]) if bit == 1]
        read_columns = [column for column, bit in enumerate(now["rsel_b"]) if bit == 0]

        # controls known
        for name in ("wl_en", "rd", "pre_b", "wen", "wsel", "rsel_b"):
            self.flag(time_ns, None in now[name], f"{name} unknown")

        # pulse edges
        rising = wl_en == 1 and (before is None or before["wl_en"][0] != 1)
        if rising:
            self.pulse_start = time_ns
            self.pulse_row = row
            self.read_column = None
            self.sensed = False
        if wl_en != 1:
            self.pulse_start = None

        self.flag(time_ns, wl_en == 1 and row is None, "wordline without a row")
        self.flag(time_ns, wl_en == 1 and not rising and row != self.pulse_row, "row moved during the pulse")
        self.flag(time_ns, pre_b == 0 and wl_en == 1, "precharge during the pulse")
        self.flag(time_ns, bool(read_columns) and (wen == 1 or bool(write_columns)), "read and write at once")
        self.flag(time_ns, wen == 1 and bool(write_columns) and wl_en != 1, "write select outside the wordline pulse")
        self.flag(time_ns, len(write_columns) > 1, "two write columns")
        self.flag(time_ns, len(read_columns) > 1, "two read columns")
        self.flag(time_ns, bool(read_columns) and wl_en != 1, "read select outside the wordline pulse")
        self.flag(time_ns, bool(read_columns) and self.rsel_off == 1, "read leg open after rsel_off")

        # write while the pulse, wen and one wsel overlap
        writing = wl_en == 1 and wen == 1 and len(write_columns) == 1 and row is not None
        if writing:
            data = number(snapshot["wd"])
            self.flag(time_ns, data is None, "write of unknown data")
            self.words[(row, write_columns[0])] = data
            self.writes += not self.writing
        self.writing = writing

        # the read column is the one open when the legs close
        if wl_en == 1 and rd == 1 and len(read_columns) == 1 and not self.sensed:
            self.read_column = read_columns[0]

    def sense(self, time_ns):
        """rsel_off rises: the read legs close and sae fires on the column held open until now."""
        self.rsel_off = 1
        if self.pulse_start is None or self.outputs is None or self.outputs["rd"][0] != 1 or self.sensed:
            return
        self.sensed = True
        self.reads += 1
        if self.read_column is None or self.pulse_row is None:
            self.violations.append((time_ns, "read without a column"))
            value = None
        else:
            value = self.words.get((self.pulse_row, self.read_column))
        self.dout.append((self.pulse_start + self.access_ns, value))

    def release(self):
        """wl_en falls and the sense-enable chain resets."""
        self.rsel_off = 0

    def dout_at(self, time_ns):
        """The word on dout at a time, None before the first read or after a read of an unknown word."""
        value = None
        for start, word in self.dout:
            if start <= time_ns:
                value = word
        return value

    def word(self, address):
        return self.words.get((address >> 3, address & 7))
