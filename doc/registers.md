# kokloop registers

The loop controller `kokloop_ctrl` runs on the reference clock (REF, 50 MHz).
It powers up the bias, picks the ring's band, measures the ring's gain, sets
both pump currents through TRIM, closes the loop and watches the lock. You
reach it through a small register port: put the address on `addr[3:0]` and the
data on `wdata[7:0]` and hold `we` high over one REF rising edge to write.
`rdata[7:0]` shows the register at `addr` at all times.

## Start-up

After `rst_n` rises the controller starts by itself with N = 16 (800 MHz) and
locks without any write. To lock at another N you write it, from the first REF
edge after `rst_n` rises on. A write made during the bias wait is taken at
once. A later one restarts the search.

| step | STATE | what the controller does | REF cycles |
|---|---|---|---|
| bias | 1 | PD low, VI preset to tap 3 | 100 (2 µs) |
| search | 2 | binary search on B[5:0] at tap 3, then the nearer of b and b + 1 | 7 counts of 16, each after 12 cycles of settling (50 before the first after a closed loop) |
| calibrate | 3 | one count of 256 at each end of VI (taps 0 and 7), then TRIM and the lock tap | 50 of settling before each count |
| preset | 4 | VI preset to the tap nearest the lock point | 50 |
| pumps | 5 | pumps on at the new TRIM while the preset still holds VI | SETTLE |
| acquire | 6 | PRESET and RSTB released on a REF falling edge, lock windows run | up to 1024 |
| locked | 7 | `lock` high, lock windows keep running | |
| fail | 8 | `cal_fail` high, safe state | |

A count is the number of ring/2 cycles that the divider's calibration counter
sees while CALEN is high. CALEN and CALCLR are launched on REF's falling edge,
and a count is read once two samples of it, taken after the gate has closed,
agree. At f = N·fref the count over 256 REF cycles is 128·N, the target.

The search keeps a band only if its counts at taps 0 and 7 leave the target
a margin of MARGIN/256 of the target at both ends, so that the band still
holds the lock point after a 5 % drift of the ring over temperature. A band
that fails is replaced by its neighbour towards the target, at most four times
and never back again. The count difference dc = c(tap 7) − c(tap 0) must lie
in 64…2047. TRIM = T·N/dc, rounded and clamped to 16…127, holds K·Ii/N at the
value that T sets. With the default T a ring of 300 MHz/V at N = 16 gets
TRIM = 51.

A lock window counts over 256 REF cycles. While the loop acquires, a window is
restarted whenever PERR is high. The controller declares lock when a window
ends within one count of the target and PERR has been low for the last 64
cycles. Lock is lost when a window ends two or more counts off, when PERR
stays high for 16 cycles in a row, or when DIV stops for 8 cycles. It is also
lost when no lock comes within 1024 cycles of the release. After a loss of
lock the controller opens the loop and searches again. The third loss in a row
ends in `cal_fail`, and a lock that has held for four windows clears the count
of losses.

Typical times from `rst_n`: lock at 29.0…30.7 µs, of which 23.1 µs run up to
the release (logic bench, `signoff sim signoff/kokloop.toml logic --corner tt`,
lock cases at N = 8, 12, 13 and 16; model with the hand-chosen, tt-like
parameters that the bench writes, not measured).

## Register map

Every register is eight bits wide. Addresses 0xD to 0xF read zero.

### 0x0 CTRL

| bits | name | access | reset | meaning |
|---|---|---|---|---|
| 0 | EN | RW | 1 | 1 runs the loop. 0 powers it down (PD high, pumps off, VI preset, divider held). Writing 1 again starts from the bias wait. |
| 1 | MANUAL | RW | 0 | 1 skips the search and calibrates at BAND_SET |
| 2 | RECAL | W | 0 | writing 1 restarts at the search and clears `cal_fail` and the loss count. Reads 0. |
| 7:3 | | R | 0 | |

### 0x1 N

| bits | name | access | reset | meaning |
|---|---|---|---|---|
| 4:0 | N | RW | 16 | divide ratio, 8…16. Any other value (bits 7:5 included) is refused: N keeps its value and N_REFUSED is set. An accepted write clears `lock` and the loss count, holds the divider and restarts at the search. |
| 7:5 | | R | 0 | |

The divider's N input changes only while RSTB is low, half a REF cycle after
RSTB falls.

### 0x2 BAND_SET

| bits | name | access | reset | meaning |
|---|---|---|---|---|
| 5:0 | BAND_SET | RW | 32 | band used when MANUAL is 1, from the next search on |
| 7:6 | | R | 0 | |

A manual band is kept if the target lies between its two counts, with no
margin. Otherwise the controller stops with cause 8.

### 0x3 T_LOW and 0x4 T_HIGH

| address | bits | name | access | reset | meaning |
|---|---|---|---|---|---|
| 0x3 | 7:0 | T[7:0] | RW | 0xA6 | trim constant |
| 0x4 | 5:0 | T[13:8] | RW | 0x07 | trim constant (T = 1958 at reset) |

T is taken at the end of each calibration. Write both halves before you start
or before RECAL.

### 0x5 MARGIN

| bits | name | access | reset | meaning |
|---|---|---|---|---|
| 7:0 | MARGIN | RW | 14 | band margin in 1/256 of the target (14 is 5.5 %) |

### 0x6 SETTLE

| bits | name | access | reset | meaning |
|---|---|---|---|---|
| 7:0 | SETTLE | RW | 100 | REF cycles from the pumps' enable to the release of the loop (at least one). 100 is 2 µs, a margin over the pumps' settling after EN, which their design bench does not yet measure (signoff/pending, `cp-enable`). |

### 0x7 STATUS

| bits | name | access | reset | meaning |
|---|---|---|---|---|
| 0 | LOCK | R | 0 | the `lock` output |
| 1 | LOL | R, W1C | 0 | the `lol` output: set at each loss of lock, cleared by writing 1 |
| 2 | CAL_FAIL | R | 0 | the `cal_fail` output |
| 3 | N_REFUSED | R, W1C | 0 | a write of N was refused. Cleared by writing 1. |
| 5:4 | LOSSES | R | 0 | losses of lock since the last lock that held |
| 7:6 | | R | 0 | |

### 0x8 STATE

| bits | name | access | reset | meaning |
|---|---|---|---|---|
| 3:0 | STATE | R | 0 | sequencer step, as in the start-up table (0 is powered down) |
| 7:4 | CAUSE | R | 0 | why `cal_fail` was set, as below |

| CAUSE | meaning |
|---|---|
| 1 | the target lies above the top band |
| 2 | the target lies below band 0 |
| 3 | no band holds the target with the margin |
| 4 | dc below 64 (the ring barely tunes with VI) |
| 5 | dc above 2047 |
| 6 | a count did not settle |
| 7 | lock was lost three times in a row |
| 8 | the manual band does not hold the target |

### 0x9 BAND, 0xA TRIM, 0xB DC_LOW and 0xC DC_HIGH

| address | bits | name | access | reset | meaning |
|---|---|---|---|---|---|
| 0x9 | 5:0 | BAND | R | 32 | band in use |
| 0xA | 6:0 | TRIM | R | 16 | TRIM on both pumps, set by the last calibration while the pumps are off |
| 0xB | 7:0 | DC[7:0] | R | 0 | difference of the last counts at taps 7 and 0 |
| 0xC | 5:0 | DC[13:8] | R | 0 | |

## Calibration failure

When `cal_fail` is set the controller leaves the loop in a safe state: pumps
off, PRESET high with VI on tap 3, RSTB low, the bias on. BAND, TRIM, DC and
CAUSE keep their last values so that you can read them. You leave the state by
writing RECAL, an accepted N, or EN = 0 and then 1.
