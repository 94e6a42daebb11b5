# Hurdle control logic

## 1. Overview

The control logic starts the loop, chooses its band, declares lock and loss of lock, watches
the reference and holds the register bus. It is synthesisable SystemVerilog, one module a file.

| module | clock | job |
|---|---|---|
| hurdle_ctrl | - | top: APB slave, core controls, status; LOSTREF forces HALF, FREEZE and CLRREF |
| pll_seq | REF | sequencer: RESET, BYPASS, SEARCH, ACQUIRE, LOCKED, HOLD |
| band_search | REF | binary search of the 4-bit band code, override and steps, thermometer BT |
| lock_detect | REF | lock, loss of lock, side of the phase error |
| watchdog | FB, REF | lost reference in every state |
| regs | pclk | settings, commands, status, sticky flags |
| duty_count | REF | the duty-cycle sensor's enable and chop, and its count of ones over a window |
| fb_count | FB, REF | FB edges in Gray code, read on REF's falling edge |
| sync2, reset_sync | any | two-flop synchroniser; reset held at once and released on a clock |
| rate_log | - | package: logarithms of FB's rate, the floor's scaling and the override's need |

## 2. Pins

| pin | dir | function |
|---|---|---|
| pclk, presetn | in | register clock (4 ns); presetn low stops the output at once and resets the whole logic three pclk edges later |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB |
| prdata[31:0], pready, pslverr | out | APB; pready is always high |
| ref_clk | in | REF, 250 MHz |
| fb | in | FB from the core, one HALF cycle high |
| upmon, dnmon, slip | in | the core's monitors |
| duty_q | in | the duty-cycle sensor's one-bit output, changed just after REF's rising edge |
| bt[14:0], div[2:0], icp[2:0] | out | band (thermometer), M - 8, pump current code |
| pfdrst, preset, freeze | out | core controls |
| selref, selfull, selhalf | out | one-hot output select |
| clrref, rstb | out | the mux's REF enable clear and reset; rstb follows presetn |
| lock, lostref | out | status |
| duty_en | out | the duty-cycle sensor's enable (EN of its leaf) |
| duty_chop | out | the duty-cycle sensor's chop (CH of its leaf), changed on REF's falling edge |

## 3. Clocks, resets and timing exceptions

REF runs at 4.0 ns and pclk at 4.0 ns. FB is timed at 1.2 ns: during the search it runs up to
0.8 GHz (fastest band at the fast corner) and down to 180 MHz. FB is high for one HALF cycle
only, 156 ps at the fastest band and 333 ps at N = 24. Each clock has its own reset
synchroniser, which holds its domain in reset at once and releases it on the clock.

rstb follows presetn, so the multiplexer withdraws its requests at once and stops CLKOUT
within about three cycles of the input in use, each enable falling on its own input's
synchroniser. The logic itself takes the reset only at the third pclk edge after presetn
falls, 8 to 12 ns later (16 ns if the first flop resolves late), and with it the band, BT,
PRESET, PFDRST, FREEZE and DIV. A reset at once would put band 0 under a core still on FULL:
band 0 at VREF runs at 6.4 to 9.5 GHz over the corners, so the last cycles through the
multiplexer would be shorter than the core's 6 GHz. The delay is counted on pclk, which runs
whether REF is there or not.

presetn must stay low for at least ten pclk cycles (40 ns), with pclk running. The logic's
reset has then acted and band 0 and VREF have settled before the release, which the
watchdog's first threshold relies on (section 7). A shorter pulse stops and restarts the
output but may leave the logic unreset.

The flow's constraints need these exceptions.

| path | what it is |
|---|---|
| watchdog caught_meta (FB rising) to caught (FB falling) | second synchroniser flop on FB's falling edge; it has FB's real high time, 156 ps at the fastest band |
| fb_count g_fall, up_strobe, dn_strobe, duty_count q_fall (REF falling) to REF rising flops | half-period paths, 2 ns |
| duty_count chop (REF falling) to duty_chop | an output launched half a period late: 1.2 ns before its 800 ps output delay |
| duty_q to duty_count q_fall (REF falling) | an input launched by REF's rising edge inside the sensor, about 0.1 ns after it: 2 ns of setup and of hold |
| watchdog rise_a, fall_a, rise_b, fall_b | set by REF's edges, cleared asynchronously by the FB-domain turn flop; read through caught_meta |
| every crossing below | false paths (or a maximum delay of one destination period) |

Crossings: FB count in Gray code (FB to REF); UPMON, DNMON, SLIP, LOSTREF into REF through two
flops; the watchdog's threshold (a thermometer, each bit moving alone), hold_ready and the two
acknowledge toggles into FB through two flops; settings by a request toggle with its
acknowledge (pclk to REF and back), stable while the request is open; status into pclk through
two flops, the state, band, floor and duty-reading buses taken once two samples agree; events
as toggles. The enable of the duty-cycle sensor enters REF through two flops.

The watchdog's threshold is set in the cycle of a change of band: the path runs from
band_search's window count through its next band, the watchdog's band scaling and three
comparisons to the threshold's flops. It is a REF path of one period and needs no exception.
The override's check runs from paddr and pwdata through the band scaling and one comparison
to pslverr and the flags within the access phase, a pclk path of one period.

## 4. Sequence

| state | select | PRESET | FREEZE | PFDRST | DIV | leaves when |
|---|---|---|---|---|---|---|
| RESET | REF | 1 | 1 | 1 | 0 | at once |
| BYPASS | REF | 1 | 1 | 1 | 0 | after 100 ns (bias start), to SEARCH, or to ACQUIRE on an override; stays when parked or told to |
| SEARCH | REF | 1 | 1 | 1 | 0 | band found: ACQUIRE; none reaches the target: BYPASS, parked |
| ACQUIRE | REF (HALF after HOLD) | 0 | 0 | 0 | M - 8 | lock: LOCKED; 1.5 us without lock: one band towards the side seen, 100 ns preset, again; after three: BYPASS, parked |
| LOCKED | FULL | 0 | 0 | 0 | M - 8 | loss of lock: BYPASS and a new search |
| HOLD | HALF | 0 | 1 | 1 | as before | LOSTREF cleared: ACQUIRE on HALF (or BYPASS if no band was found yet) |

A lost reference sends every state but RESET to HOLD. A change of M, of the band override or
of the stay bit, and a restart, are served through BYPASS. The search runs the dividers at
M = 8, so that FB runs 1.5 times faster at N = 24 than in lock, which shortens the watchdog's
time.

pll_seq takes the search's result only in SEARCH, never in the cycle of the search's start,
and not when a request or a lost reference leaves SEARCH in the same cycle. In that case the
target may have changed or the last count may span an outage, so the result is set aside and
the next search starts afresh.

The band after reset is band 0, the fastest, so that in the first BYPASS the watchdog's
threshold, unknown before a count, still flags a lost reference in time (section 7). A later
BYPASS keeps the band in use. An override's band is loaded 4 cycles before ACQUIRE, to
settle under PRESET as the search's bands do.

## 5. Band search

The search counts FB over windows cut on REF's falling edge. It starts at code 8 and keeps a
trial when its count reaches the target; three steps count over 32 reference cycles (target
4 M), the last step and a final comparison over 64 (target 8 M), 16 ns of settling before
each. Of the two codes that bracket the target it keeps the one whose count is nearer (the
faster on a tie), and fails when that count is more than 1/12 from the target. A count during
which SLIP moved is taken again, three times at most before the search fails. The whole search
takes 244 reference cycles (976 ns).

The search runs only while pll_seq is in SEARCH. When pll_seq leaves SEARCH without the
result, search_abort stops it at that same edge with the code in use held, so it never moves
the band or pulses done or fail in a later state. The band therefore changes only in SEARCH,
at an override's load, at an acquisition time-out's step and in reset. The band is held until
the next search, so a lock lost to a change of supply and temperature is recovered through
BYPASS and a new search.

## 6. Lock detect

Lock needs 4 consecutive windows of 32 reference cycles (MODE sets 2, 4, 6 or 8) that count
exactly 32, with UPMON and DNMON low at every phase strobe and SLIP steady. The strobe is REF's
falling edge, half a period after the edges. Once locked, a window off by 2 or more, UPMON or
DNMON high at a strobe, or a move of SLIP declares loss of lock. Over an acquisition attempt
the logic counts the strobes that saw UPMON and those that saw DNMON; the larger count gives
the side for the time-out's band step.

## 7. Watchdog

REF's rising and falling edges are caught in flops that REF sets and the FB domain clears
after reading. Two sets take turns, one watching a whole FB period while the other is held
clear. FB periods in a row without a catch are counted in every state, and K of them raise
LOSTREF.

K follows HALF's rate, the FB count over 8 reference cycles (C8) times M, so that a change of
M leaves the rate as it is and a change of band scales it by the band step. The rate is kept
as a base-2 logarithm in 32nds of an octave, so that the scaling is an addition, and each
rounding is towards a faster FB. A count C8 stands for C8 + 1 at most, since its ends are
sampled on REF's edges. Each count sets K from the first table, which leaves no K periods
empty on a live reference even if FB runs 1.5 times faster than counted.

| C8 | K |
|---|---|
| 0 to 8 | 1 |
| 9 to 18 | 2 |
| 19 to 28 | 3 |
| over 28, and from reset to the first count | 4 |

Every change of band or M sets K at the edge that makes it, before any count of the new
setting. band_search and pll_seq hand the watchdog the band and DIV that the next edge sets,
so the threshold moves with the setting even when that edge is the reference's last. The
rate is scaled by the band step's bound on the side of a faster FB, x1.081 a code slower and
x1.097 a code faster, beyond the blocks' steps at VREF (1.082 to 1.096 over the three
corners), and not at all for M. The scaled rate bounds FB from above, so K follows the second
table, whose slack covers the control window's 1.2 times. Its bounds are taken about 2 % low
(the logarithm rounded down). The count that straddles the change is dropped. FB's first
period after a change mixes both settings, so the first count on the new setting starts 10 ns
after it and ends 11 cycles after it.

| C8 + 1, scaled to the new band and M | K |
|---|---|
| up to 12 | 1 |
| up to 24 | 2 |
| up to 36 | 3 |
| over 36 | 4 |

The band after reset is 0 at M = 8, the fastest setting of every state, where K = 4 until
the first count still flags a lost reference in time. No count of band 0 is kept beyond the
next change.

No count is taken while LOSTREF is set. A count that spans an outage holds the FB edges of
the whole of it and would widen K for the acquisition after the return. LOSTREF rose while
the REF domain stood still, so its own flop bars the count from REF's first edge back, and
its copy through two REF flops keeps the bar until the clear has passed two edges. The band
and M are those of before the outage, and so is the rate.

The watchdog also keeps a floor, a lower bound of HALF's rate at VREF on the band in use,
for the override's check (section 8). It takes C8 - 1 from counts made while PRESET held
VCTRL at VREF over the whole window, since in ACQUIRE and LOCKED VCTRL has moved from where an
acquisition starts. The first such count on a setting replaces the floor and later ones only
raise it, and each spell of PRESET starts afresh. At a change of band the floor is scaled by
the step's bound on the side of a slower FB, x1.097 a code slower and x1.081 a code faster,
and a change of M leaves it. Until the first count after reset it holds band 0's rate at the
slow corner taken 5 % low, HALF at 3.08 GHz.

LOSTREF drives FREEZE, CLRREF and the HALF select itself. It clears on an acknowledge, from
the registers or from pll_seq (every 32 cycles in HOLD when MODE allows), only while pll_seq,
clocked by the returned reference, reports HOLD with HALF selected and FREEZE on, and only at
an FB window that caught a REF edge. HOLD ready says that the reference came back once, not
that it still runs. An acknowledge waits for such a window while pll_seq reports HOLD, and K
empty windows in a row drop it, so an acknowledge while the reference is dead is dropped.
Empty windows are counted in HOLD as in every other state, so a reference that dies again
after the clear, before pll_seq has left HOLD, is flagged as any other loss.

From the last REF edge, LOSTREF comes within K + 2 FB periods. From the first missing edge of
either kind this comes to about 3.8 reference periods at the slowest FB of the search
(M = 8, a band four codes slower than the target, 180 MHz), and to 3.74 at the slowest FB
that an override may start from (177 MHz, section 8). From reset, four windows on band 0
(407 MHz at ss_hot) take 3.2 periods at most. The longest delays measured are 3.70 periods
at tt, 3.32 at ss_hot and 3.35 at ff_cold, each over 1128 losses at N = 16 to 24 and both
stuck levels: every 5 ns from 0 to 60 ns after each of the search's five band loads and after
the entry to acquisition, 100 seeded instants from reset's release to 0.5 us after lock, in
every state, 8 and 24 ns after reset's release, 10 ns after an override's BYPASS entry and its
band's load, eight instants across one FB period of BYPASS and of SEARCH, and 200 ns into the
acquisition on the slowest override taken at N = 16 and 24, right after reset and once locked.
Far overrides at N = 24, codes 15, 12 and 9, are refused at every corner. Losses every 5 ns
over the first 60 ns of the acquisition on the slowest override taken, at N = 16 and 24 and
both levels, run outside CI (`make override-entry`): the worst of 52 a corner is 3.53
periods at tt, 3.14 at ss_hot and 3.62 at ff_cold (commit dc67438 on the model bench's
parameters of the CI run of commit e57cd86, 2026-12-25). The worst at tt and
ff_cold come on the slowest override taken once locked (band 10 at N = 16, band 8 at
N = 24), and at ss_hot in the search at M = 8 after a band load (model bench in the CI run of
commit c98ca3a, 2026-12-25 09:48 UTC). A second loss in the first 60 ns after the return's
acquisition is flagged within 2.82 periods at tt (logic case dr22_ref_lost_after_return,
commit 0c4b392). A reference that stops again from 5 ns before to 30 ns after pll_seq's own
acknowledge leaves LOSTREF high from 2.84 periods after its first missing edge at most (logic
case dr26_ref_dies_near_own_ack in the same CI run).

## 8. Registers

Each register is 32 bits; unused bits read 0. An access to an unknown address, a write to
STATUS or DUTY, a value of M outside 8 to 12, a setting written while a request is open, or a
band override that FB could run too slow for the watchdog answers with PSLVERR, changes
nothing and sets its flag (a read sets none).

| address | name | access | fields (reset) |
|---|---|---|---|
| 0x00 | MULT | RW | [3:0] M, 8 to 12 (12) |
| 0x04 | BAND | RW | [3:0] override code (0), [4] override on (0) |
| 0x08 | PUMP | RW | [2:0] ICP code (3) |
| 0x0C | MODE | RW | [0] stay in BYPASS (0), [1] pll_seq acknowledges a lost reference (1), [2] duty-cycle sensor on (0), [5:4] lock windows 2 (n + 1) (1) |
| 0x10 | CMD | WO | [0] restart through BYPASS, [1] acknowledge a lost reference |
| 0x14 | STATUS | RO | [0] lock, [1] LOSTREF, [2] HOLD ready, [3] request open, [6:4] state, [11:8] band code |
| 0x18 | FLAGS | W1C | [0] loss of lock, [1] lost reference, [2] M refused, [3] calibration failed, [4] acquisition time-out, [5] write while busy, [6] bad address, [7] duty cycle out of band, [8] override refused |
| 0x1C | DUTY | RO | [7:0] ones in the last window of 128 REF cycles (0), [8] valid (0), [9] out of band (0) |

States read as RESET 0, BYPASS 1, SEARCH 2, ACQUIRE 3, LOCKED 4, HOLD 5.

A band override is taken only when FB at VREF on its code, at the M it would run at, reaches
2 ** (80 / 32) edges in 8 reference cycles (177 MHz). At K = 1 the watchdog then flags a lost
reference within 3.74 periods of the first missing edge, since an acquisition starts from
VREF and FB only speeds up towards the target from a slow band. A BAND write with the
override on is judged at the M set, and a MULT write while the override is on at the new M.
The registers judge it from the watchdog's floor and the band in use (section 7), crossed
into pclk as one bus: the floor is scaled to the written code and compared with the need
plus the logarithm of M, each rounded towards refusal. Before the first count after reset
the floor is the slow corner's, and these codes are the slowest taken.

| M | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|
| slowest code taken before the first count | 8 | 7 | 5 | 4 | 3 |

Later the floor follows the counts, so on a faster part slower codes are taken.

## 9. Duty-cycle readout

The duty-cycle sensor on CLKOUT gives one bit a REF cycle whose mean is CLKOUT's duty cycle.
MODE bit 2 turns it on (a MODE write is a setting like the others, refused while a request is
open): the enable crosses into REF through two flops and leaves as duty_en. duty_count takes
duty_q on REF's falling edge, half a period after the sensor's decision, and counts the ones
over windows of 128 REF cycles. One count is 0.78 points of duty cycle. The first window after
the enable is dropped, since the sensor's integrating node starts at VDD and its midpoint
settles within about 420 ns at the slow corner.

duty_chop is high for the second half of every window and low while the sensor is parked.
While it is high the sensor swaps its comparator's inputs and outputs, so the comparator's
offset shifts the balance point the other way and a whole window's count holds it on either
side equally. duty_chop changes on REF's falling edge, while the comparator is reset, because
a change on the rising edge would reach the sensor's switches during a decision.

At the end of each later window the count is held, with valid set, and the out-of-band bit is
set when the count lies outside 58 to 70 (45.3 to 54.7 %, the counts inside 45 and 55 % of
128). The reading reaches DUTY within four pclk cycles. FLAGS bit 7 is set while the held
reading is valid and out of band, so a clear does not hold while the duty cycle stays out of
band. Turning the sensor off clears valid and the out-of-band bit and keeps the last count.
