# Calibration and lock logic

The logic (`rtl/pll_ctrl.sv` and its parts) brings the analog up after reset, picks the ring's
band, trims the pump current and the phase window, closes the loop and watches for lock. It is
synthesisable SystemVerilog on REF at 250 MHz, and every analog control leaves it through a flop
of its own so that none of them glitches. The only other clocked part is a small REF-loss
detector on FBCLK, because logic on REF can't see REF stop. All times below are in REF cycles.

| module | file | does |
|---|---|---|
| `pll_ctrl` | rtl/pll_ctrl.sv | top, output flops, analog control muxes |
| `seq` | rtl/seq.sv | start-up sequence, overrides, park on a failure |
| `bandsearch` | rtl/bandsearch.sv | binary band search and the neighbouring band |
| `trim` | rtl/trim.sv | pump code from the gain, code = round(K / dcount) |
| `wincal` | rtl/wincal.sv | binary search of the window trim against the replica, recount in lock |
| `lockdet` | rtl/lockdet.sv | LOCK and loss of lock |
| `refloss` | rtl/refloss.sv | REF's edges counted in FBCLK's domain, REF loss |
| `regs` | rtl/regs.sv | register block |
| `meter` | rtl/meter.sv | counts edges over a window after a wait |
| `count_cross` | rtl/count_cross.sv | edge counter in a fast clock's domain, Gray crossing |
| `inwin_sync` | rtl/inwin_sync.sv | INWIN into REF's domain |
| `reset_sync` | rtl/reset_sync.sv | reset released on REF, and the REF-loss synchroniser |

## Ports

| port | direction | function |
|---|---|---|
| REF | in | 250 MHz reference, the clock of the logic |
| rst_n | in | asynchronous reset, low active; released through two REF flops |
| FBCLK | in | divider output, counted, and the REF-loss detector's clock |
| WCLK | in | window replica clock, counted |
| INWIN | in | the pwd's latched in-window bit |
| EN_BIAS, EN_RING | out | bias and ring enables |
| PRE | out | filter precharge to VMID |
| CAL | out | VTUNE forced to the level on S |
| S[1:0] | out | forced level: 00 VLO, 01 VMID, 10 VHI |
| RSTN | out | PFD held in reset while low |
| B[3:0] | out | band, 0 fastest |
| T[5:0] | out | pump code, Icp = T x Iu |
| W[5:0] | out | phase window trim, more load is a wider window |
| WR[5:0] | out | the window replica's own trim word |
| N[4:0] | out | divide ratio, taken from the register only while RSTN is low |
| EN_REPLICA | out | window replica enable, high only while the replica is counted |
| bus_write, bus_addr[3:0], bus_wdata[7:0] | in | register write, one cycle a write |
| bus_rdata[7:0] | out | register read, combinational from bus_addr |
| lock | out | LOCK |
| irq | out | LOL or CAL_FAIL, registered |

## Sequence

The logic starts by itself when reset is released, with N = 16. A write of N or of START
restarts it from the first step, and so does a REF loss during calibration (see REF loss). In
the table, cycle 0 is the first cycle out of reset and the cycles are those at the pins.

| step | state | pins | length |
|---|---|---|---|
| bias | BIAS (0) | EN_BIAS = 1, PRE = 1, CAL = 1, S = VMID, RSTN = 0, band 0, code 32, window trim 32 | BIAS_WAIT = 96 |
| ring | RING (1) | EN_RING = 1 | RING_WAIT = 8 |
| band search | BAND (2) | candidate bands at VMID, VHI or VLO for the end checks | 5 counts of 75 |
| pump trim | TRIM (3) | chosen band at VLO, then VHI | 2 counts of 267, and 2 cycles of hand-over |
| close | CLOSE (4) | S = VMID | CLOSE_WAIT = 32 |
| lock watch | RUN (5) | PRE = 0, CAL = 0, RSTN = 1 in the same cycle | until a restart |
| parked | FAIL (6) | CAL = 1, S = VMID, RSTN = 0, PRE = 1, EN_BIAS = EN_RING = 1 | until a restart |

Without an end check, EN_BIAS rises in cycle 1, EN_RING in cycle 97, the first candidate
band goes out in cycle 105, VLO in cycle 481, VHI in cycle 748, VMID in cycle 1016 and the
loop closes in cycle 1024. The trim's VLO and VMID each come one cycle later than a count's
next setting would, because the sequencer hands over between the steps. LOCK follows after
the loop's acquisition and 64 cycles in the window. The window calibration starts with the
band search and takes 6 counts of 135 cycles, so it ends well before the close; the close
still waits for it if it has not. A failed window calibration parks the loop at the end of the
close wait, as a failed pump trim does.

N reaches the divider through the sequencer, which takes the register's value only while the
loop is open. After a write of N under a locked loop, RSTN falls two cycles after the write's
cycle and the N pins change one cycle after that, so the PFD never compares with the new ratio
while the loop is still closed.

An override (OVERRIDE register) skips its own step and drives the override value instead: a
band override goes straight from the ring wait to the trim, a code override from the band
search to the close, and a window override leaves the replica off and stops its recount in
lock. The override muxes sit in front of the output flops, so a write of an override shows on
the pins two cycles after the write's cycle, whatever the state.

## Counts

Every measurement is a count of edges over a window, taken by `meter` from the crossing's
count. A count shows its setting (band, level or window trim) on the pins, waits, counts over
the window, and the next setting goes out COUNT_LATENCY = 3 cycles after the window ends: one
for the output flop and two for the crossing. A band count is 8 + 64 + 3 = 75 cycles, a trim
count 8 + 256 + 3 = 267 and a window count 4 + 128 + 3 = 135. A count over a window holds the
floor or the ceiling of the ideal count (window times frequency), depending on where the
clock's phase falls.

## Band search

With VTUNE forced to VMID, the band search counts divider edges over 64 cycles against a target
of 64 (the ring at N x 250 MHz). From the MSB down, each candidate band is the best band so far
with one more bit set, and it is kept while it still counts at least 64. The search so ends on
the slowest band that is fast enough. One more count makes both that band b and b + 1 known:
band 0 is counted if nothing was kept, otherwise b + 1 unless b is 15. The band whose count is
nearer 64 wins, and a tie goes to b.

For example, if band 8 counts 66 (kept), band 12 53, band 10 59 and band 9 62, the search
ends on band 8 and counts band 9 once more. If that count is 63, band 9 is 1 count from the
target against band 8's 2, so band 9 wins.

When the search ends on band 0 still short of 64, band 0 is counted again at VHI, and
CAL_FAIL is raised if that is short too. When it ends on band 15 still above 64, band 15 is
counted at VLO, and CAL_FAIL is raised if that is still above.

## Pump trim

In the chosen band the trim counts over 256 cycles at VLO and then at VHI. Their difference
dcount is the band's gain over N, and the code is round(K / dcount) with K = 8960 / 3 (48 uA /
0.9 uA x 56.0, the design point in benches/trim.py). The logic works it out as
floor((2 x 8960 + 3 dcount) / (6 dcount)), which never lands on a half, in the cycle after the
second count. CAL_FAIL is raised when dcount is not positive or the code lies outside 15..60.

## Window calibration

The replica has a trim word of its own on WR, so the window (W) never sits at a trial word.
With the replica enabled, WR is searched from the MSB: each candidate sets one more bit, waits
4 cycles and counts WCLK over WCYCLES = 128 cycles, and the bit is kept while the count is above
WTARGET = 108 (the replica still too fast, so the window too narrow). W stays at its reset word
32 during the search and takes the result when it ends, and WR is left on the same word. WCYCLES
and WTARGET are those of the replica's design in the pfdcp bench.

The search raises CAL_FAIL when it ends at either end of the word still on the wrong side of
its target. Word 0 is never a trial word, so a search that ends there counts it once more, and
fails if that count is at or under WTARGET (WCLK dead, or the replica too slow at every word).
A search that ends on word 63 has counted it over WTARGET (the replica too fast at every word)
and fails at once. Without a replica in the analog there is no WCLK, so bring-up code must then
hold the trim with WTRIM_OVR (the bench does so for a table without replica frequencies).

## Window recount

The replica tracks the window's own stage over temperature, so while locked the logic recounts
it and moves W one word at a time towards where the search would put it now. The replica is
enabled only for the recount, every RECOUNT_CYCLES = 4096 cycles in lock:

1. WR = W, one count. A count at or under WTARGET moves W down one word (not below 0), and the
   recount ends.
2. Otherwise, WR = W + 1, one more count. A count over WTARGET there moves W up one word, and
   otherwise W stays. At W = 63 this count is skipped.

A recount is 135 or 270 cycles, and EN_REPLICA then stays low for exactly 4096 cycles until the
next. The first recount goes out 4097 cycles after LOCK's first cycle. A fall of LOCK stops a
recount at once without a move, and WTRIM_OVR holds W and skips the recount. Note that the
recount holds the replica's count, not the window: the window rows are judged at the word the
recount picks (DR-37).

For example, at ff the search picks word 45 (108.9 edges in 128 cycles, so it counts 108 or 109).
If the replica slows by 5%, word 45 counts 103 and W steps to 44, 43 and 42 on three recounts,
where word 42 (about 114 edges, 108.3 slowed) is the last above the target.

## Lock detection

INWIN is counted once the loop is closed. LOCK rises after LOCK_CYCLES = 64 cycles in a row
with INWIN. Once locked, LOL_RUN = 8 misses in a row drop LOCK and set the sticky LOL flag. A
locked loop misses the window only now and then on its random phase error, while a real loss
(the ring a band away, or the divider at another ratio) misses every cycle. The logic never
recalibrates by itself, and LOCK returns after another 64 cycles in a row. Because of the
two-flop sync, LOCK rises one cycle after the 64th cycle's INWIN has been through it: with the
first good INWIN in cycle g, LOCK is high from cycle g + 65.

A loop that slips slowly (VTUNE at the end of its band's range) brings its error back through
the window once a beat, and LOCK comes back each time for a few hundred cycles, while LOL was
set on the first pass. So software must take LOCK as valid only with LOL clear: after a
calibration it clears LOL once, then waits for LOCK and checks LOL with it.

After each move of W, INWIN counts as neither a hit nor a miss for WIN_BLANK + INWIN_LATENCY = 5
cycles of the lock detector, while the window settles. These are the INWIN of the last cycle
with the old word and of the first WIN_BLANK = 4 cycles with the new one. A write of the window
override moves W as a recount does (WTRIM_OVR turned on or off, or OVR_WTRIM written while it is
on), so the lock detector takes any change of W as a move: it blanks whenever the word about to
go out differs from the one on the pins. A write that moves W by several words gets the same
5 cycles.

## REF loss

Logic on REF can't see REF stop, so `refloss` watches it from FBCLK's domain. REF's edges are
counted in a 3-bit Gray counter, which two FBCLK flops take across; REF_LOSS_EDGES = 8 FBCLK
edges in a row without a change raise the loss, and the first change clears it. A single
toggling bit would not do, because FB at exactly half REF's rate samples it at the same level
every time. Between two FB edges REF advances by f_ref / f_FB counts, so with 3 bits the count
that FB samples stands still only where that ratio is a multiple of 8. It must stay there for
REF_LOSS_EDGES edges on end, which takes a ratio within about an eighth of 8 (or of 16, and so
on). A running REF can therefore read as lost only with FB near REF/8 or slower. That would be a
false loss (LOCK falls and LOL is set in RUN, and a calibration restarts), never a missed one,
because a stopped REF freezes the count at any FB rate and a slow FB only stretches the
REF_LOSS_EDGES + 2 edges that the detection takes.

In lock FB runs at REF's rate. FB is slowest in calibration, and band 15 at VLO with N = 24
bounds it from below, since no count of the band search or the trim runs a slower band or a
lower level. That bound is 0.34, 0.38 and 0.31 of REF in the committed tt, ss and ff block
tables (ff: 1.83 GHz, FB 76 MHz), and 0.26 at the fast crossing with the passives at ×1.2, where
band 15 at VLO runs at 1.54 GHz on the worst seed (osc bench of `make crossings`). FB would have
to run about half as fast again before the count could alias, so neither case comes near it.

The loss enters REF's domain through a synchroniser like reset_sync: asserted at once, released
on REF through two flops. While it is asserted, it clears the lock detector (LOCK falls) and
reads as LOL and irq, so STATUS, a combinational read, shows LOCK 0 and LOL 1 with REF stopped,
and irq rises, all within REF_LOSS_EDGES + 2 FBCLK edges. In the two REF cycles that release it,
the LOL flop is set, so LOL stays until it is written with 1. In RUN nothing recalibrates, and
LOCK returns after 64 cycles in a row in the window. In FAIL the loop stays parked.

In any other state the loss restarts the sequence from BIAS once REF is back, as a write of
START would, because the band, trim and window counts taken across the pause hold FB or WCLK
edges of the whole pause. At tt and N = 16 a 128 ns pause adds 26 FB edges to a trim count,
which moves the code by several steps. The state is taken as the loss is seen in REF's domain,
and the restart pulses in the REF cycle after the synchroniser releases. LOL stays set, so
bring-up code can tell that the calibration was rerun. A pause shorter than REF_LOSS_EDGES + 2
FBCLK edges (about 40 ns in lock, and up to about 160 ns in calibration with FB at a quarter of
REF) is not seen, and neither restarts nor sets LOL.

The synchroniser's flops take the pin rst_n too, so they leave reset on the same REF edge as
the logic's own reset sync. The loss is heeded through a flop that rises one REF cycle later,
so the AND that masks it never has both inputs move on one edge, and irq can't pulse at
power-up, whichever way the flops power up and whenever REF starts.

LOL and irq are each the OR of their own flop and the masked synchroniser output. One flop can't
take both the reset and the loss as asynchronous controls in the synthesis front end (read_slang
refuses two asynchronous loads), and the OR can't glitch: its flop is already set when the loss
releases.

## Crossings

| signal | from | into | by |
|---|---|---|---|
| FBCLK count | 10-bit binary counter on FBCLK with a registered Gray copy | REF | two REF flops, then Gray to binary |
| WCLK count | the same counter on WCLK | REF | the same |
| INWIN | the pwd's latch | REF | two flops on REF's falling edge |
| REF count | 3-bit counter on REF with a registered Gray copy | FBCLK | two FBCLK flops |
| REF loss | FBCLK flop in `refloss` | REF | asynchronous assertion, release through two REF flops |

Only one Gray bit moves per counted edge, so a count read in the middle of a change is off by
at most one. The counters leave reset on the first edge of their own clock, which only moves
bit 0, so they need no reset synchroniser of their own. The counts are taken as differences,
so their starting values do not matter.

Note that rst_n is released through two REF flops, so a register write in the first two
cycles after rst_n rises is lost.

## Registers

Registers are 8 bits wide. The table `rtl/registers.txt` is the only source: `make regs` runs
`rtl/regs.tcl`, which writes the SystemVerilog package `rtl/pll_regs_pkg.sv`, the C header
`bringup/pll_regs.h` and the Python map `model/regmap.py`. The waits, windows, targets and
limits of the sequence are constants of the same table.

| address | register | field | bits | access | reset | function |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | START | 0 | w1s | 0 | restart the sequence |
| 0x1 | NDIV | N | 4:0 | rw | 16 | divide ratio; a write outside 12..24 (or with bits 7:5 set) is refused and sets N_ERR |
| 0x2 | STATUS | LOCK | 0 | ro | 0 | locked |
| | | LOL | 1 | w1c | 0 | lock lost since the last calibration, or REF lost |
| | | CAL_FAIL | 2 | ro | 0 | calibration failed, loop parked |
| | | N_ERR | 3 | w1c | 0 | a write of N was refused |
| | | BUSY | 4 | ro | 1 | calibration running |
| 0x3 | BAND | B | 3:0 | ro | 0 | band on the pins |
| 0x4 | CODE | T | 5:0 | ro | 32 | pump code on the pins |
| 0x5 | WTRIM | W | 5:0 | ro | 32 | window trim on the pins |
| 0x6 | OVERRIDE | BAND_OVR, CODE_OVR, WTRIM_OVR | 0, 1, 2 | rw | 0 | overrides replace their step |
| 0x7 | OVR_BAND | OVR_BAND | 3:0 | rw | 0 | band while BAND_OVR is set |
| 0x8 | OVR_CODE | OVR_CODE | 5:0 | rw | 32 | pump code while CODE_OVR is set |
| 0x9 | OVR_WTRIM | OVR_WTRIM | 5:0 | rw | 32 | window trim while WTRIM_OVR is set |
| 0xA | STATE | STATE | 2:0 | ro | 0 | sequencer state, as in the sequence table |

CAL_FAIL clears on the next restart, and LOL clears on a restart or when written with 1, once
REF is back. The window word of the recount is W, and WR is not a register.

## Verification

`benches/logic.py` is the command bench `logic` (no corners). It runs three tests and prints
their figures:

- The reset test (`benches/logic_reset.sv`, Icarus) holds reset with every input known and
  clocks running, releases it and reads every register address over 300 cycles. It lists each
  output bit that is ever x or z and prints `reset_unknowns`.
- The cocotb bench (`benches/logic_tb.py`) closes the logic's loops around the model's plant,
  one plant cycle per REF cycle, and prints `failures`, the count of its failed checks; every
  check is listed in its log.
- The replay runs the C bring-up code against the model's register block on the committed
  tables, replays each register trace on the RTL around the plant (`benches/replay_tb.py`) and
  prints `replay_mismatches`, the reads that differ from the model's (doc/bringup.md).

The cocotb bench runs every N from 12 to 24 on each corner's committed table
(model/tables/tt.json, ss.json, ff.json). For each it checks that every count the logic took
lies within one count of the table's frequency, and that the band, code and window trim are
those that the model's own rules (model/control.py) pick, both from the logic's counts and
from the table's frequencies with each count taken as its floor or its ceiling. It also
checks LOCK within 1500 cycles (the specification's 6 us) of the release or the write of N,
no CAL_FAIL, that RSTN rises in the cycle of the sequence in which the model's copy of the
logic closes the loop (cycle 1024 with five band counts), and then 1024 more locked cycles on
the plant, with every noise source on and seed 1, without LOL. Then it runs:

- three calibrations that can't succeed (the table made too slow for N = 24, too fast for
  N = 12, and with a tenth of its gain), and two of the window (WCLK dead, and the replica
  three times too fast), each of which must raise CAL_FAIL, park the loop and never raise LOCK,
  and then START with a good plant, which must calibrate and lock;
- reset asserted in the middle of the band search after a write of N = 20, which must bring
  every output to its reset value, and then calibrate and lock at N = 16;
- N = 20 written while locked, whose N pins must not change before RSTN falls, and which must
  recalibrate and lock at the new N;
- refused writes of N (25, 11, 0, 31 and 20 with bit 5 set), which must set N_ERR and leave N,
  the band, the code, the trim and LOCK as they were;
- seven misses of INWIN in a row, three times over, which must keep LOCK, and eight, which
  must drop it and set LOL; LOCK must return exactly 65 cycles after the last miss, with LOL
  still set until it is written with 1;
- REF stopped for 128 ns in the middle of the pump trim's count window at N = 16 on the tt
  table, with FBCLK driven on at the ring's own rate, which must restart the sequence once REF
  is back and then pass the calibration checks above, with LOL held;
- REF stopped under the locked loop with FBCLK driven on at 5 ns a period: LOCK 0, LOL 1 (both
  read over the bus without REF) and irq 1 within REF_LOSS_EDGES + 4 FBCLK edges; with REF back,
  LOCK within 65 to 72 cycles, no state but RUN, no count taken, and LOL held until written;
- the plant's ring held a band away from the logic's band, and the plant's divider at N + 1
  with the logic unaware, under a locked loop: LOL within 64 cycles, then START, which must
  calibrate and lock;
- the window override turned on one word away from the calibrated word, its word moved one
  more, and turned off, under the locked loop at N = 20: each must move W two cycles after the
  write's cycle, and INWIN forced low from the cycle after the write for the 5 blanked cycles
  and LOL_RUN - 1 more must keep LOCK with LOL clear;
- overrides of the band, the code and the window trim at their calibrated values, then
  START, which must take no count, drive the override values and lock;
- at ff, N = 16, the replica's frequency (and with it the window, which it replicates) walking
  5% down over 4 recount periods, resting 2, and back up the same way: every move of W one
  word, each recount's result that of the model's rule from the logic's own counts, EN_REPLICA
  high for 135 or 270 cycles a recount and low for 4096 between them, LOCK held with no LOL,
  W at the bottom and at the end where a fresh search would put it; after the first move,
  INWIN forced low for the blanked cycles still to come and then 7 cycles must keep LOCK.

The fault `tests/faults/lock_count_short.patch` makes the lock counter one short, which the
LOCK-return check after the eight misses catches. The model's copy of the logic is held to the
RTL's pins cycle by cycle from reset to LOCK and through the first recount, with the replica
slowed by 3% so that W moves (tests/test_model_timing.py), and its recount, blank and window
failure have tests of their own (tests/test_model_control.py). The model's register block
(`model/registers.py`) has the restart, N's timing after a write and the overrides, and the
replay holds its reads to the RTL's in every cycle of a bring-up. `refloss` has its own Icarus tests
(tests/test_refloss.py): REF stopped raises the loss on the tenth FBCLK edge after REF's last,
REF's return clears it within three, a running REF with FB at its rate (edges together too),
faster, at a half and at a sixth of its rate never raises it, and a 1-bit count at half the
rate, or the 3-bit count at an eighth, does. A power-up test (tests/test_irq_powerup.py,
Icarus) starts REF 0.3, 3 and 17 ns after rst_n's release, with the REF-loss synchroniser's
flops powered up at 0 and at 1. irq must be 0 from reset on, never x, and the loss's mask must
rise one REF cycle after the synchroniser. With no delays in the simulation, the pulse itself
can't show, so the test checks the edges instead.

## Results

The logic bench was run as `signoff sim signoff/pll.toml logic --out build/signoff/logic_mine`
at commit c31585f, on the committed corner tables (the blocks bench's, with the window replica
measured). The plant is the model's, with every source of the noise budget on and seed 1, so
lock times are model figures. The run took 2.5 CPU-minutes while another run shared its core
(2.1 in an earlier run alone), about two thirds of it in the 1024 locked cycles after each
calibration and the replica's drift.

| figure | value |
|---|---|
| failures | 0 of 401 checks |
| reset_unknowns | 0 |

| corner | bands over N = 12..24 | pump codes | window trim | LOCK after reset release or N write |
|---|---|---|---|---|
| tt | 11 down to 1 | 28 to 30 | 23 | 1131 to 1226 cycles (4.5 to 4.9 us) |
| ss | 12 down to 1 | 47 to 51 | 12 | 1112 to 1311 cycles (4.4 to 5.2 us) |
| ff | 11 down to 1 | 21 to 22 | 45 | 1140 to 1184 cycles (4.6 to 4.7 us) |

Bands, codes, window words and lock times are the same as those of the bench at commit c0bbd28,
before the changes of this note. No calibration raised LOL in its 1024 locked cycles. The trim
is the rule's at every N, both from the table and from the logic's own counts. At ff the
replica gives 108.9 edges at word 45, so the rule allows word 44 or 45, and the logic's count
there was 109 at every N.

| case | result |
|---|---|
| REF stopped, FBCLK at 5 ns | LOCK 0, LOL 1 and irq 1 after 10 FBCLK edges; LOCK back 69 cycles after REF's return, in RUN, no count taken |
| ring a band away | LOCK fell and LOL rose 11 cycles after the fault |
| divider at N + 1 | LOCK fell and LOL rose 11 cycles after the fault |
| WCLK dead | search ended on word 0, CAL_FAIL, parked |
| replica three times too fast | search ended on word 63, CAL_FAIL, parked |
| N = 20 written in lock | RSTN fell in the second cycle after the write, N in the third |
| replica drift at ff, 5% | W went 45, 44, 43, 42 and back to 45 over 12 recounts, one word a recount, LOCK held over 52392 cycles |

At 95% of its frequency the replica's fresh search picks word 42, and back at 100% word 44 or
45, so W ended where a search would put it. Forcing INWIN low for 10 cycles after the first
move, 3 of them still blanked, kept LOCK.

With the restart on a REF loss during calibration and the synchroniser's reset, the bench was
run again as `signoff sim signoff/pll.toml logic --out build/signoff/logic_fix`: failures = 0 of
410 checks, reset_unknowns = 0, in 1.9 CPU-minutes (2.1 with the tests on the same core). In the
case of REF stopped in the trim, 26 FB edges of 4.92 ns went by without REF 618 cycles after
reset release, BIAS followed 7 cycles after REF's return, and the new calibration picked band 6,
code 28 and word 23, the rule's from the table, and locked after 1183 cycles with LOL still set.
The same bench on the logic before the restart (run logic_nofix) failed that case's restart
check and printed failures = 1. Every other check printed the same figures in both runs, so the
tables above still hold.

Two faults were planted in copies of the tree and the same bench run on each. With
`tests/faults/lock_count_short.patch` it printed failures = 1 (LOCK came back one cycle early
after the eight misses). With the lock detector's blank tied off (moved held low) it printed
failures = 3: LOCK fell on the forced misses after the first move, so the drift's LOCK check
failed too, and the recount after it came 77 cycles late because of the lost lock.

With the window override's blanking and the replay of the bring-up's traces, the bench was run
as `signoff sim signoff/pll.toml logic --out build/signoff/logic1` at commit 291701b:
failures = 0 of 417 checks, reset_unknowns = 0 and replay_mismatches = 0 over nine traces, in
2.27 CPU-minutes while a blocks bench shared the machine. Every figure of the tables above came
out the same. The override's three writes at tt and N = 20 moved W from 23 to 24, to 25 and back
to 23, each two cycles after the write's cycle, and LOCK held with LOL clear through 12 forced
misses. The same case alone on the logic before the change (pll_ctrl and wincal of commit
bf41697, which blanked only on a recount's move) lost LOCK and set LOL on all three writes.
