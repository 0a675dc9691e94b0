"""pll_ctrl's register block around the model's logic and plant, one REF cycle a bus access."""

import dataclasses

from . import control, regmap
from .plant import Controls, Plant

# REF cycles with rst_n low before its release, as the logic bench's reset holds it
RESET_CYCLES = 4
ADDRESS_BITS = 4


def take(name, word):
    _, lsb, width, _, _ = regmap.FIELDS[name]
    return (word >> lsb) & ((1 << width) - 1)


def place(name, value):
    _, lsb, width, _, _ = regmap.FIELDS[name]
    return (value & ((1 << width) - 1)) << lsb


def reset_value(name):
    return regmap.FIELDS[name][4]


RESET_PINS = Controls(pre=True, cal=True, code=reset_value("T"), wtrim=reset_value("W"), wreplica=reset_value("W"),
                      en_replica=False)


class RegisterBlock:
    """The register block of rtl/regs.sv over control.Logic, with the plant behind it.

    Cycle 1 is the first cycle that shows the sequence's pins after reset release. Every call of
    step() runs one REF cycle: a write is taken at the REF edge that ends the cycle, and a read
    returns what the bus shows during it. A restart (START, or a legal write of N) begins a fresh
    sequence whose first pins show two cycles after the write's cycle, with LOCK low from the
    cycle after it. N reaches the pins through the sequencer's own flop, which follows the
    register only while the loop is open. The REF-loss path is not modelled.
    """

    def __init__(self, table, seed=1, reset_cycles=RESET_CYCLES):
        self.plant = Plant(table, seed=seed)
        self.before = reset_cycles + regmap.RESET_SYNC
        for _ in range(self.before):
            self.plant.cycle(RESET_PINS)

        self.n = reset_value("N")
        self.n_error = bool(reset_value("N_ERR"))
        self.lol = bool(reset_value("LOL"))
        self.override_bits = 0
        self.override_band = reset_value("OVR_BAND")
        self.override_code = reset_value("OVR_CODE")
        self.override_wtrim = reset_value("OVR_WTRIM")
        self.divide = reset_value("N")
        self.restarting = False
        self.cycle = 1
        self.trace = []

        self.logic = self.fresh()
        self.pins = self.compose()

    def overrides(self):
        bits = self.override_bits
        return control.Overrides(
            band=self.override_band if take("BAND_OVR", bits) else None,
            code=self.override_code if take("CODE_OVR", bits) else None,
            wtrim=self.override_wtrim if take("WTRIM_OVR", bits) else None)

    def fresh(self):
        # the RTL calibrates the window unless the override holds it, so the model does too
        return control.Logic(self.n, window=True, override=self.overrides())

    def compose(self):
        """Pins of the next cycle: the logic's, the overrides' muxes and the divider's flop."""
        ctl, chosen = self.logic.ctl, self.overrides()
        return dataclasses.replace(
            ctl,
            band=ctl.band if chosen.band is None else chosen.band,
            code=ctl.code if chosen.code is None else chosen.code,
            wtrim=ctl.wtrim if chosen.wtrim is None else chosen.wtrim,
            n=self.divide)

    def value(self, address, lock, state):
        pins = self.pins
        names = {value: name for name, value in regmap.ADDRESS.items()}
        name = names.get(address)
        if name == "NDIV":
            return place("N", self.n)
        if name == "STATUS":
            busy = state not in (regmap.STATE_RUN, regmap.STATE_FAIL)
            return (place("LOCK", lock) | place("LOL", self.lol) | place("CAL_FAIL", state == regmap.STATE_FAIL)
                    | place("N_ERR", self.n_error) | place("BUSY", busy))
        if name == "BAND":
            return place("B", pins.band)
        if name == "CODE":
            return place("T", pins.code)
        if name == "WTRIM":
            return place("W", pins.wtrim)
        if name == "OVERRIDE":
            return self.override_bits
        if name == "OVR_BAND":
            return place("OVR_BAND", self.override_band)
        if name == "OVR_CODE":
            return place("OVR_CODE", self.override_code)
        if name == "OVR_WTRIM":
            return place("OVR_WTRIM", self.override_wtrim)
        if name == "STATE":
            return place("STATE", state)
        return 0

    def step(self, write=None, read=None):
        """One REF cycle with at most one access: write is (address, data), read an address.
        Returns the word read, or None."""
        for address in (read, None if write is None else write[0]):
            if address is not None and not 0 <= address < 1 << ADDRESS_BITS:
                raise ValueError(f"register address {address:#x} is outside the bus's {ADDRESS_BITS} bits")
        if write is not None and read is not None:
            raise ValueError("one bus access a cycle")
        lock, lost = self.logic.lock, self.logic.lost

        # the write's effect at the next edge
        restart, clear_lol = False, False
        n, n_error = self.n, self.n_error
        bits, band, code, wtrim = self.override_bits, self.override_band, self.override_code, self.override_wtrim
        if write is not None:
            address, data = write
            if not 0 <= data <= 0xff:
                raise ValueError(f"register data {data} is not a byte")
            if address == regmap.ADDRESS["CTRL"]:
                restart = bool(take("START", data))
            elif address == regmap.ADDRESS["NDIV"]:
                value = take("N", data)
                _, lsb, width, _, _ = regmap.FIELDS["N"]
                if data >> (lsb + width) == 0 and regmap.N_MIN <= value <= regmap.N_MAX:
                    n, restart = value, True
                else:
                    n_error = True
            elif address == regmap.ADDRESS["STATUS"]:
                n_error = n_error and not take("N_ERR", data)
                clear_lol = bool(take("LOL", data))
            elif address == regmap.ADDRESS["OVERRIDE"]:
                bits = data & (place("BAND_OVR", 1) | place("CODE_OVR", 1) | place("WTRIM_OVR", 1))
            elif address == regmap.ADDRESS["OVR_BAND"]:
                band = take("OVR_BAND", data)
            elif address == regmap.ADDRESS["OVR_CODE"]:
                code = take("OVR_CODE", data)
            elif address == regmap.ADDRESS["OVR_WTRIM"]:
                wtrim = take("OVR_WTRIM", data)

        # the cycle
        out = self.plant.cycle(self.pins)
        if self.restarting:
            self.logic = self.fresh()
        else:
            self.logic.override = self.overrides()
            self.logic.clock(out)
        state = self.logic.state
        if restart:
            # the lock detector is disabled in the restart's cycle
            self.logic.lock = self.logic.lost = False
        word = None if read is None else self.value(read, lock, state)
        if read is not None:
            self.trace.append((self.cycle, "R", read, word))
        elif write is not None:
            self.trace.append((self.cycle, "W", *write))

        # the edge
        self.pins = self.compose()
        if not restart and state != regmap.STATE_RUN:
            self.divide = self.n
        if lost:
            self.lol = True
        elif restart or clear_lol:
            self.lol = False
        self.n, self.n_error = n, n_error
        self.override_bits, self.override_band, self.override_code, self.override_wtrim = bits, band, code, wtrim
        self.restarting = restart
        self.cycle += 1
        return word

    def read(self, address):
        return self.step(read=address)

    def write(self, address, data):
        self.step(write=(address, data))
