# Bring-up code

The bring-up code (`bringup/pll_bringup.h`, `bringup/pll_bringup.c`) brings the clock generator
from reset to a confirmed lock at a chosen N. It is C, compiled with g++ as C++17 with
`-Wall -Wextra -Werror`, and it touches the IP only through a register-access shim that the
platform provides: a `struct pll_bus` with a `read(context, address)` and a
`write(context, address, data)` function. Every address, field, mask, shift and reset value it
uses comes from `bringup/pll_regs.h`, which `make regs` generates from `rtl/registers.txt`, so a
change of the register table reaches the code without a hand edit. `make bringup` builds it as
`build/bringup/libpll_bringup.so`, which is what the register shim against the model loads.

## Sequence

The logic powers the analog up by itself when reset is released (EN_BIAS, then EN_RING, see
doc/logic.md), and the bring-up starts once the logic is out of its reset sync. It then makes
these accesses, one after the other:

| step | accesses | result on failure |
|---|---|---|
| check the block | read STATE, which must name a state (0 to 6, no other bit set) | `PLL_BUS_ERROR` |
| clear stale flags | write STATUS with LOL and N_ERR (both write 1 to clear) | |
| overrides | write OVR_BAND, OVR_CODE, OVR_WTRIM, then OVERRIDE | |
| N | write NDIV, read STATUS; N_ERR set means the register refused N, and N_ERR is cleared | `PLL_N_REFUSED` |
| calibration | write START, then poll STATUS until BUSY falls | `PLL_TIMEOUT`, `PLL_REF_LOST` |
| outcome | CAL_FAIL set means the loop is parked | `PLL_CAL_FAILED` |
| clear LOL once | write STATUS with LOL | |
| lock | poll STATUS until LOCK, with LOL clear | `PLL_TIMEOUT`, `PLL_REF_LOST` |
| confirm | poll STATUS `confirm_polls` times, each with LOCK and LOL clear | `PLL_LOCK_LOST` |
| report | read STATE, BAND, CODE and WTRIM into the report | |

A legal write of N already restarts the sequence, and START restarts it once more two cycles
later, so the calibration that is watched is always the one that START began. An N that does
not fit the field's five bits is refused by the code itself and never written, since the
register would see only its low bits. We clear LOL once after the calibration and then take
LOCK only with LOL clear, because a loop that slips brings LOCK back now and then while LOL
stays set from the first loss (doc/logic.md, Lock detection).

Every STATUS read is checked for bits that no field owns, so a bus that reads 0xff ends the
run as `PLL_BUS_ERROR` instead of passing as locked.

## Results and configuration

| result | value | meaning |
|---|---|---|
| `PLL_LOCKED` | 0 | LOCK held with LOL clear over the confirm polls |
| `PLL_N_REFUSED` | 1 | NDIV refused the value (N_ERR), or N does not fit its field |
| `PLL_CAL_FAILED` | 2 | CAL_FAIL: a band, trim or window step failed and the loop is parked |
| `PLL_TIMEOUT` | 3 | BUSY or no LOCK after `lock_polls` STATUS polls |
| `PLL_REF_LOST` | 4 | LOL before LOCK was seen: REF stopped (in calibration the logic restarts) |
| `PLL_LOCK_LOST` | 5 | LOCK fell or LOL rose in the confirm polls |
| `PLL_BUS_ERROR` | 6 | STATE or STATUS read back a value the register cannot hold |

| `struct pll_config` field | default | use |
|---|---|---|
| `n` | | divide ratio, 12 to 24 |
| `lock_polls` | `PLL_LOCK_POLLS` = 3000 | STATUS polls from START to LOCK |
| `confirm_polls` | `PLL_CONFIRM_POLLS` = 256 | STATUS polls that must hold LOCK with LOL clear |
| `overrides` | 0 | OVERRIDE word (`PLL_BAND_OVR_MASK`, `PLL_CODE_OVR_MASK`, `PLL_WTRIM_OVR_MASK`) |
| `band`, `code`, `wtrim` | reset values | OVR_BAND, OVR_CODE and OVR_WTRIM |

`pll_config_default()` fills a configuration for one N. The timeout is counted in polls, not in
time. At one poll a REF cycle, 3000 polls are 12 µs, twice the specification's 6 µs lock time
(section 8). The report (`struct pll_report`) holds the polls spent, the last STATUS and the
state, band, code and window trim read at the end.

## Porting

A platform supplies the two bus functions and a context pointer for them. Each call must be one
register access of the 8-bit bus with the 4-bit address of `rtl/regs.sv`. The code must not be
called before two REF cycles after rst_n rises, because a write in those cycles is lost in the
logic's reset sync. A platform whose poll takes several REF cycles gets a longer timeout from
the same budget, which is safe. One that polls faster than REF is not possible, since the bus
runs on REF. To bring up the IP without a window replica, set `PLL_WTRIM_OVR_MASK` and a window
word in the configuration.

## The shim against the model

`model/registers.py` is the register block of `rtl/regs.sv` over the model's copy of the logic
(`model/control.py`, class Logic) with the plant (`model/plant.py`) behind it. It runs one REF
cycle for each bus access, which is the timing the RTL's bus has:

- Cycle 1 is the first cycle that shows the sequence's pins after reset release. Before it the
  plant runs four cycles with rst_n low and the two of the reset sync, as the logic bench does.
- A write is taken at the REF edge that ends its cycle. A read returns the registers, LOCK and
  the sequencer's state during its cycle.
- A restart (START, or a legal write of N) begins a fresh sequence whose first pins show two
  cycles after the write's cycle, and LOCK reads low from the cycle after it. The N pins follow
  one cycle later, through the sequencer's own flop.
- The overrides drive the band, code and window pins at once and change the sequence from the
  next cycle, as the RTL's muxes and sequencer do.

The REF-loss detector is not modelled, so `PLL_REF_LOST` is only tested against scripted
registers (tests/test_bringup.py).

`benches/bringup.py` loads the library with ctypes and runs `pll_bring_up()` with Python
callbacks on a `RegisterBlock`. Each run writes a register trace. Its header names the table
(by its path in the repository where it lies there), the plant's seed, the cycles before cycle 1
and the case, and then comes one line an access with its cycle, `R` or `W`, address and data,
and an end line with the result and the last cycle:

```
table model/tables/tt.json
seed 1
reset 6
n 25
expect n_refused
1 R 0x0a 0x00
2 W 0x02 0x0a
...
7 W 0x01 0x19
8 R 0x02 0x18
...
end n_refused 13
```

A case passes when the code returns what the case expects and, for a lock, when the band, code,
window trim and N it reports are those on the model's pins with LOCK high.

## Replay on the RTL

The logic bench replays its own traces on `rtl/pll_ctrl.sv` in Icarus (`benches/replay_tb.py`).
Each trace starts from reset on a fresh plant of the trace's table and seed, with the plant
closing the loop as in the logic bench. A write is driven in its cycle and a read is taken at
the end of its cycle. `measure/replay.py` compares every read with the model's and prints each
one that differs with its cycle, address and both values. A trace that is missing, empty,
unreadable, or without its end line (a run that stopped early) fails the bench. So does a replay
that left a read out.

## Runs

The blocks bench runs the code against the model on the table it measured in the same run, for
every N from 12 to 24, and for four cases that must fail and be reported as such: N = 25 and
N = 11 (`PLL_N_REFUSED`), the same table with every band's gain a tenth of its own, so the
trim's code lands above CODE_MAX (`PLL_CAL_FAILED`), and a lock budget of 200 polls, which the
calibration alone outlasts (`PLL_TIMEOUT`). It prints `bringup_failures`, the cases that ended
otherwise than expected. The logic bench runs its own cases on the committed tables (tt at
N = 16, 12 and 24, ff at N = 16, the same four failing cases on the tt table, and every
override at the values of the tt N = 16 run) and replays their traces.

The figures below are from the model (the plant and the logic's copy in Python) on block
tables measured from the schematic. The blocks bench was run as `signoff sim signoff/pll.toml
blocks --corner C --out build/signoff/b_C` for C = tt, ss and ff, each on its own table. The tt
run was made at commit 4a78bc9, and the ss and ff runs with the traces' table line of commit
410f783 as well, which changes nothing else. The logic bench was run as `signoff sim
signoff/pll.toml logic --out build/signoff/logic1` at commit 291701b.

| corner | bringup_failures | bands over N = 12..24 | codes | window | polls from START to LOCK |
|---|---|---|---|---|---|
| tt | 0 of 17 cases | 11 down to 1 | 28 to 29 | 23 | 1110 to 1222 (4.4 to 4.9 µs) |
| ss | 0 of 17 cases | 12 down to 1 | 47 to 51 | 12 | 1205 to 1309 (4.8 to 5.2 µs) |
| ff | 0 of 17 cases | 11 down to 1 | 21 to 23 | 45 | 1119 to 1177 (4.5 to 4.7 µs) |

At every corner the four failing cases came back as expected: the refused N after 13 accesses
with nothing started, the flat table as `PLL_CAL_FAILED` after 1024 polls with the loop parked
(state 6), and the short budget as `PLL_TIMEOUT` in the band search. The bands, codes and words
are those of the logic bench on the committed tables (doc/logic.md). A locked bring-up takes
1380 to 1579 accesses, 256 of them the confirm polls.

The logic bench replayed nine traces on the RTL, 7492 reads in all, and printed
`replay_mismatches = 0`; the override case locked after 299 polls, since it skips every count.
The same run gave `failures = 0` of 417 checks and `reset_unknowns = 0`, in 2.27 CPU-minutes.

The model part of the blocks bench (the model's figures and then the bring-up) took 16, 17 and
18 CPU-s at tt, ss and ff in those runs, where the machine was shared. Run alone on the
committed tables, the model's figures took 8.8, 9.9 and 10.1 CPU-s before the bring-up was
added, and the model with the bring-up 16.4, 18.1 and 15.2 CPU-s, the library's build included:
about 0.12 CPU-minutes more a corner.
