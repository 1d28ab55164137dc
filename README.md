# kokloop

kokloop is a charge-pump ring PLL in SKY130 that gives eight evenly spaced phases
from 400 to 800 MHz out of a 50 MHz reference (integer N = 8…16), for the
sampling clocks of a multi-lane SerDes receiver. Supply 1.8 V ± 5 %, −40…125 °C.

Its point is a two-path PI loop whose gain is trimmed from counts: a proportional
pump drives the ring's own proportional port through a small ripple network, an
integral pump charges a kit MIM capacitor on the main control port, and both pump
currents are ratio-metric (a switched-capacitor reference clocked by the
reference for the integral pump, a poly reference for the proportional one), so
that after the logic measures the ring's gain by counting, ωn and ζ hold over the
range and the corners.

```
 REF ─►┌─────┐ UP/DN ┌───────┐  VI ┌──────────┐ VI  ┌──────────┐ S1..S4 ┌───────┐ P0..P7
       │ pfd ├──────►│ cp    ├────►│ lf: C1,  ├────►│ ring     ├───────►│ phbuf ├──► lanes
 DIV ─►└──┬──┘   ──┐ │ (int) │     │ Rp∥Cp,   │ VP  │ 4 diff   │        │  ×8   │ taps
   ▲   PERR│       │ └───────┘  VP │ VP0=buf  ├────►│ stages,  │        └───┬───┘
   │      ▼        └►┌───────┐────►│ (VI),    │     │ B[5:0]   │    P0's tap ▼ (others: divtap)
   │   logic         │ cp    │     │ preset   │     └──────────┘   ┌──────────────────┐
   └─────────────────│ (prop)│     └──────────┘                    │ div: TSPC 2/3 +  │
                     └───────┘                          DIV ◄──────┤ counter; CAL     │
   bias: IREF_I = fref·Csc·VR (switched C), IREF_P = VR/Rb, VPRE   │ ripple counter   │
                                                                    └──────────────────┘
```

The blocks are hand-written SPICE subcircuits on the kit's devices, one a file in
`spice/`, joined by `spice/kokloop.sp`; their electrical contract is
`doc/interfaces.md`. The logic `kokloop_ctrl` (`rtl/`, synthesisable
SystemVerilog in the reference clock's domain) powers the loop up, searches the
ring's band, counts its gain, sets both pumps' TRIM, closes the loop and
watches the lock; its registers are in `doc/registers.md`. Each analog block
has a real-number SystemVerilog model in `model/` (`model/README.md`). The
model bench with the loop's equations, the jitter budget and the ring's layout
are not built yet (see "Open items").

## Results

Every figure names the run that made it and what it comes from. The transistor
figures are from schematics with estimated wire loads (no block is drawn yet);
the logic bench's are from the model with hand-chosen parameters; none is from
an extracted layout.

Figures come from the runs of the benches as they now stand, each named and
dated in the table (`signoff sim signoff/kokloop.toml BENCH --corner C`,
schematic). The oscillator bench's figures come from its six runs of 2026-12-25
on the ring with stages twice as wide (schematic), named "vco, six points"
below:
`signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 6`.
CI now runs the lock at tt in the specification's two-run form (see "Lock"
below); the whole transistor loop runs with `make lock`.

| row | limit | figure | run |
|---|---|---|---|
| range_low (vco) | ≤ 400 MHz | 319.1 MHz at the worst point (ff, −40 °C), within the 380 MHz margin; 252.7 … 319.1 MHz over tt, ss, ff at −40 and 125 °C | vco, six points, settled start, 2026-12-25 |
| range_high (vco) | ≥ 800 MHz | 1009.5 MHz at the worst point (ss, 125 °C), short of the 1.25 GHz margin for the drawn ring (pending `range-high-margin`, two attempts in notes: ring-speed-for-drawing); up to 1534.7 MHz | vco, six points, settled start, 2026-12-25 |
| band_overlap (vco) | ≥ 10 % | 54.3 % at the worst point (ss, 125 °C); 58.4 … 61.7 % at the other five | vco, six points, settled start, 2026-12-25 |
| band_hold (vco) | 0 targets missed | met at five points; **missed at ss 125 °C**: 1 of 9 targets (400 MHz, margin −0.40 V), pending; the drift at fixed VI over the kept bands is −2.4 … +2.1 % at tt, +1.1 … +6.0 % at ss, −7.0 … −3.1 % at ff (notes: ring-band-drift-attempts) | vco, six points, settled start, 2026-12-25 |
| code_monotonic (vco) | 0 falling steps | **missed at ff 125 °C**: 1 step (31 → 32, −0.61 % at VI = 0.45 V); 0 at the other five points, pending (notes: ring-level-caps) | vco, six points, settled start, 2026-12-25 |
| phase_spacing (phases) | ≤ 8 ps | 0.863 ps at the worst corner (tt); 0.659 ps at ss and 0.464 ps at ff, the ring's IBAND from the bench's bias-only power-up run | phases, each corner, 2026-12-25 |
| phase_spacing_mismatch | ≤ 8 ps, 10 seeds | 6.78 ps at the worst seed (seed 1, band 35: P1 → P2 162.8 ps against T/8 = 156.1 ps); seeds 1 … 10 read 2.53 … 6.78 ps | phases, tt, 30 seeds, 2026-12-25 |
| phase_spacing_3sigma (project row) | ≤ 8 ps, mean + 3σ of 30 seeds | 6.93 ps: the worst gap of a draw 1.16 … 6.78 ps, mean 3.38 ps, σ 1.18 ps (notes: phbuf-spacing-tail) | phases, tt, 30 seeds, 2026-12-25 |
| static_phase_error (pump) | ≤ 150 ps | 45.4 ps at the worst corner (ff); 14.8 ps at tt, 30.9 ps at ss | pump, each corner, 2026-12-25 |
| static_phase_error_mismatch | ≤ 150 ps, 10 seeds | **missed: 359.5 ps** (seed 2; ten seeds 45.7 … 359.5 ps, 5 over), pending | pump, tt, 10 seeds, 2026-12-25 |
| spur (pump) | ≤ −32 dBc | −59.2 dBc at the worst corner (ss); −59.6 dBc at tt, −64.1 dBc at ff; the band reference's ripple at the ring's IBAND pin is counted through the ring's gain to it | pump, each corner, 2026-12-25 |
| lock_typical (lock) | ≤ 100 ps | 27.4 ps, the worst over the last 64 of 150 cycles of the settling run, within 100 ps from cycle 49 (start 1001.1 ps at the fit's 800 MHz point, VI −0.15 mV/µs over the last 64, bias and pumps powered up from zero); the ten-cycle transistor run, started where the carried warm ring runs at 800 MHz, went 197 … −311 ps with every divider period at 16 ring periods and VI +0.05 mV, and ended 328 ps from the fitted deck (pending `lock-check-follow`) | lock, tt (two-run form), 2026-12-25 |
| lock, whole transistor loop | ≤ 100 ps | 80.1 ps over the 64 cycles held from cycle 12, from a 1000.2 ps start, on the ring before its band reference and judged over the first window that held; not run again on today's ring or judging (pending `lock-whole-rerun`) | `make lock` (`signoff sim benches/lock_whole.toml lock --corner tt`) |
| power (lock) | ≤ 13.5 mW | 11.71 mW, locked at 800 MHz, lane loads included (ten-cycle transistor run): ring 4.11, buffers 5.62, lanes 0.36, divider 0.68, PFD 0.06, pumps 0.29, filter 0.20, bias 0.38 mW | lock, tt, 2026-12-25 |
| lock_corners (lock) | ≤ 100 ps | met at tt (the same run); ss and ff not run in CI yet, pending | lock, tt |
| bandwidth, peaking, damping, gain spread, lock time (model) | | the model is not built: pending | — |
| jitter (model estimate) | ≤ 12 ps | the jitter budget is not built: pending | — |
| model against transistors | ≤ 20 % | the agreement bench is not built: pending | — |
| logic_bench (logic) | 0 failures | 0 failed checks in 20 cases | logic (model with hand-chosen tt-like parameters) |
| logic_cases (logic) | ≥ 6 | 20 cases ran to their end | logic |
| logic_reset (logic) | 0 | 0 unknown output bits after reset in Icarus; 309 flops, every one with an asynchronous reset (Yosys) | logic |
| flow, logic power | | the flow is not built: pending | — |

### Oscillator

The oscillator bench (`benches/vco.py`) runs the ring with the loads that it
sees in the top level: the eight phase buffers, a lane load on each output and
the divider's input dummy (`spice/divtap.sp`) on each tap. VP follows VI, as the
VP0 buffer holds it in the loop. Every band is run at VI = 0.45 V and 1.25 V,
the ends of the pumps' compliance, which gives the range, the overlap of each
pair of adjacent bands (the span that the two share, as a share of the narrower
span) and the number of code steps whose frequency falls at either end. At the
band whose span is centred nearest 800 MHz, VI is set for 800 MHz, and the bench
measures the ring's gain with both ports and with VI alone (Kp/K), the ring's
power, and the supply push, with the ring's and the buffers' supplies moved
together by ±5 % of 1.8 V. The push is printed and gates nothing. It came to
−35 … +519 MHz/V over the six points (116 and 176 MHz/V at tt, 374 and
519 MHz/V at ss, −35 and +62 MHz/V at ff, at 125 and −40 °C), against a ring
gain of 207 … 544 MHz/V there (vco, six points).

The band hold check follows the band search. For each target 50·N MHz (N = 8 …
16) the bench lists the bands that the search can keep at the run's own
temperature, those whose frequency lies at least 14/256 of the target below it
at VI = 0.45 V and above it at 1.25 V. It runs each of them at the other
temperature end at both ends of VI, and prints its drift. On the band whose VI
for the target then lies nearest the middle of the range (by the line through
its two ends), a secant on VI finds where it reaches the target. A target is
missed when that VI lies outside 0.45 … 1.25 V or when no band is kept, and
band_hold_margin_v is the least distance of that VI inside the range over all
targets (negative when missed). A band that reaches its target nowhere within
0.05 … 1.65 V reads −0.40 V. For a target with no band kept, the margin is the
keep rule's own shortfall in VI. A run at −40 °C checks 125 °C and the other way
round, and a run at another temperature checks the farther end.

Every point starts from a settled state of its band's level (B5 B4: codes 0 …
15, 16 … 31, 32 … 47 and 48 … 63). At each temperature that a run simulates, a
settling run takes each level's eighth code for 20 ns from the kick at VI = VP
= 0.85 V and reads the ring nodes, the plates of the switched capacitors and
VPL at a rising crossing of S1P. Every point of that level starts from them by
`.ic`, with the bias nodes at the point's own operating point. A table point is
the first period after that start, to the next rising crossing of S1P, and the
800 MHz point's gains take the first two. Against 300 ns runs the table reads
within 0.27 % at tt 25 °C, 0.52 % at ss 125 °C and 0.41 % at ff −40 °C (slow
there) in bands 8, 24, 40 and 56, where the first period after the kick read
up to 3.7 % fast. The rest is VBP's recovery from the restart. The stage
rails start at their operating-point values and pull VBP by about 2 mV as
they settle, and VBP and VBN start off their running values by up to 2 and
3 mV. The item therefore stays in the pending list (`vco-settled-periods`),
and notes/vco-settled-start lists the starts tried. The six points' figures in
the table above come from the settled start. Against the kick it moved several
of them (f_low by up to −4.2 %, the least overlap at ss 125 °C from 35.6 to
50.1 %, the band hold misses there from 2 to 1, the falling code steps at ff
125 °C from 1 to 2), and the note lists them.

On the lowest and highest code of each level (0, 15, 16, 31, 32, 47, 48 and
63) and on the 800 MHz band, the bench also runs VI = VP from 0.45 to 1.25 V in
0.1 V steps at the run's own temperature. For each band it prints the gain of
the first and of the last step against the band's largest step gain, and the
least of these ratios over the bands as gain_end_ratio_min, with its band and
end. It gates nothing yet. Over the six points it came to −0.010 … 0.361,
least at ff −40 °C at the bottom of band 16, where the frequency falls over
the first step, and 0.097 at tt −40 °C (vco, six points, settled start).

### Lock

The whole transistor loop at tt holds within 100 ps for 64 cycles after about
1.5 µs and takes about 45 minutes of one thread, over the 40 minutes that one
CI run may take (notes: lock-runtime). CI therefore runs the specification's
two-run form at tt. A settling run keeps the bias, detector, pumps and filter
on transistors around an oscillator and divider fitted to the corner's own ring,
for 150 reference cycles from a 1 ns start, and is judged over its last 64
cycles. The bench prints the cycle from which every later error stayed within
100 ps, and fails when fewer than 64 cycles follow it.

Before the settling run the bias block and both pumps power up alone for
3.4 µs, from every node at 0 V with their supplies ramped over 1 µs and PD low.
The bench fails if that run ends with a node more than 0.3 V outside the rails.

The fit comes from one warm run of the ring with its loads, which steps VI and
VP by ±40 mV about the band's 800 MHz point and reads each step once VTUNE has
followed it (notes: ring-tuning-pole). The settling run starts at the VI = VP
where the fit gives 800 MHz. The warm ring is then carried
to the settled VI, VP and IREF_B, and its frequency there moves the fit's f0.
Ten reference cycles of the whole transistor loop start from the settled
state in lock: VI and VP moved together by the carried ring's offset from
800 MHz over the fit's gain (check_start_shift_mv), and REF 200 ps ahead. The
bench fails unless every divider period holds 16 ring periods and the loop
corrects towards REF. The same ten cycles run on the fitted deck from the same
start, and the bench prints the gap between the two at cycle 10
(check_follow_ps). That
gap is not yet within 20 ps (pending `lock-check-follow`, notes: lock-judging).

### Phases

The phases bench (`benches/phases.py`, `benches/phases.sp`) runs the ring
with its eight buffers, lane loads and taps at 800 MHz and times every
phase's rising edge at its lane's far end, four cycles after 12 ns of
settling. The band is the code whose frequency at VI = 0.85 V is nearest
800 MHz. Its search starts at code 38, the band of tt, and steps away by 1,
2, 4 … codes until 800 MHz is bracketed, then halves, so that a draw near
tt's band costs two or three runs. VI = VP is then set within 0.2 % of
800 MHz. Under mismatch the bench runs 30 seeds at tt. No device sits ahead
of the ring in its deck: the kit draws each device's mismatch in the deck's
order, so a block ahead of the ring would only decide which dies the seeds
are. The locked row judges
the first ten one by one, and phase_spacing_3sigma judges the worst gap of
all 30 as mean + 3σ.

### Logic

The logic bench (`signoff sim signoff/kokloop.toml logic`, no corner) runs the
logic around the models in Icarus, each case from reset with a parameter file
that it writes from hand-chosen, tt-like numbers (model, not measured). Its
cases: lock at N = 8, 12 and 16; the ring's gain at 0.5 and 3 times the
nominal at each of those N (6:1), where the trim holds K·Ii/N at 1.005 … 1.075
of the value that T sets; the band table shifted half a step (N = 13); a target
above the top band, and a count difference out of range at each end, each
ending in `cal_fail` with the loop never closed; a reference step to
47.6 MHz that loses lock and relocks, with the count of losses cleared once the
lock has held; a write of N while locked, which clears lock and that count and
restarts the search with the divider held; N = 7 and 17 refused and flagged;
PERR held high and an exact frequency with a 1.03 ns phase error (C1 drained),
where no lock is declared; a manual band; and the loop's REF swept from −1 to
+1 ns against the logic's clock with every crossing into the logic moved at
random within ±100 ps, where the lock holds without a drop. Lock comes 29.0 …
30.7 µs after reset at N = 8, 12, 13 and 16. A planted slip, TRIM computed
without N (`tests/faults/trim-without-n.patch`), must make the bench fail.

### Bench cost

Each bench run is one ngspice (or Icarus) thread, so its wall time is its cost
in core time. CI gives the four transistor benches 110 core-minutes together,
and the logic bench with its fault 2. In the clean-clone CI of db06ee9 the four
took 169.2 core-minutes (lock 22.0, pump 58.2, phases 37.2, vco 51.7) and all
57 runs 170.8, in 46 minutes on 8 cores: under the 200 that one CI may take,
over the four benches' 110 (pending `ci-time`). The CIs of the ring before it
read 189.3 … 212.0 for the same runs; the phases bench's runs took 1.1 minutes
on average against 1.9 once the parked bias block had left its deck. The rows below give each bench's own runs.

| bench | runs in CI | one run | CI total | run |
|---|---|---|---|---|
| lock | tt (two-run form); ss and ff refuse at once | 22.8 min | 22.8 core-min | clean-clone CI of c22e210, 8 cores, a scratch simulation on 2 of them beside it (schematic) |
| pump | tt, ss, ff, 10 seeds at tt | 6.3 … 8.6 min a corner, 3.6 … 4.2 min a seed | 61.6 core-min (60.4 in the last clean-clone CI, on a quiet host) | `signoff sim signoff/kokloop.toml pump -j 3`, the 13 runs of CI, ss again alone, host loaded to about 7 of 8 cores (notes: ci-cost-bias-runs) |
| phases | tt, ss, ff, 30 seeds at tt (the locked row's ten are seeds 1 … 10 of the same runs) | 1.2 … 2.6 min a seed, mean 1.8 min, against 2.5 … 4.8 min, mean 3.5 min, for the bench before its band search started at code 38 and its measured run took 10 ps steps | 37.2 core-min in the clean-clone CI of db06ee9, 63.5 in that of 7763850, 55.0 in that of c22e210 (38.6 for 13 runs of the bench before, in that of d08893d) | `signoff sim signoff/kokloop.toml phases --corner tt --samples 30 -j 6` beside `--corner ss,ff -j 2`, schematic, host loaded to 8 of 8 cores; the bench before, the same 30 seeds with `-j 7` |
| vco | tt, ss, ff at −40 and 125 °C | 4.2 … 11.1 min, against 5.2 … 9.6 min for the bench read from the kick, run beside it (3.0 … 4.7 min on a quieter host) | about 43 core-min on that host | vco, six points (two runs at once and the bench read from the kick as a third, host loaded to about 3 of 8 cores; notes: vco-settled-start) |
| logic | once, no corner, and once more under its fault | 0.8 min | 1.5 core-min | a `signoff run` of the logic bench and its fault on this machine, 8 cores idle |

`make check` runs at most four benches at once, since eight runs on eight cores
take up to twice as long each. It prints each run's start, its wall time and the
core-minute total (`tools/bench_times.py`). It reports when lock, phases, pump
and vco together take over 110 core-minutes or every run together over 200,
and fails when one of those four benches has no run to count.

Each block's supply power in the locked loop at tt, 800 MHz (the lock
bench's ten-cycle transistor run, 2026-12-25; design review R8):

| block | power | budget line |
|---|---|---|
| ring | 4.11 mW | ring 4.5 mW |
| eight phase buffers with their taps | 5.62 mW | buffers, taps and lane loads 6.5 mW: 5.99 mW together |
| eight lane loads (their samplers' own supply) | 0.36 mW | (same line) |
| divider and the seven tap dummies | 0.68 mW | divider 1.0 mW |
| PFD | 0.06 mW | PFD, pumps, VP0 buffer, bias 1.2 mW: 0.94 mW together |
| both pumps | 0.29 mW | (same line) |
| loop filter (VP0 buffer) | 0.20 mW | (same line) |
| bias | 0.38 mW | (same line) |
| total | 11.71 mW | 13.5 mW (14 mW less the logic's 0.5 mW) |


Plots: `doc/plots/tuning.png` (every band at tt, 25 °C: `signoff sim
signoff/kokloop.toml vco --corner tt --at temp=25`, schematic) and
`doc/plots/lock.png` (the whole transistor loop at tt, `make lock`, schematic, on the ring before its band reference; not run again since). The bring-up of the
first loop, from the behavioural loop through one swap per block, is in
`doc/bringup.md`; the review findings and their runs in `doc/review.md`.


## Commands

- `make check` — the tests: first `make test` (pytest on the benches'
  measurement code, `tests/`), then `signoff run`, whole, on each configuration
  in `signoff/` (this is what CI runs, through `.ci/run`). It also prints each
  bench run's start and wall time, the core-minute total and the pending list.
- `make lock` — the whole transistor loop at typical, until it has held within
  100 ps for 64 cycles: prints its figures and plots `doc/plots/lock.png`.
- `make sweeps` — the oscillator bench at every corner and both temperature ends;
  `make lock-corners` — the transistor loop at ss and ff (about an hour each);
  `make plots` — the tuning plot from its own tt, 25 °C run, and the lock plot
  from the last `make lock`.
- `signoff sim signoff/kokloop.toml logic --corner tt` — the logic bench
  alone (about a minute); each case's log and parameter file stay in its run
  folder.
- `make blocks` — each block's design bench at tt, ss and ff, through
  `benches/blocks.toml`; one of them alone with, for example,
  `signoff sim benches/blocks.toml cp_tb --corner tt`.

The project needs `signoff`, the machine's sign-off command (with ngspice and the
SKY130 kit under `$PDK_ROOT`), Icarus Verilog (`iverilog`, `vvp`), Yosys with its
built-in `read_slang`, and Python 3 with NumPy and pytest (matplotlib for the
plots).
signoff's last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF
OPEN means every failure stands in `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks (pfd, cp, lf, bias, ring, phbuf, div, divtap) and the top level |
| `rtl/` | the logic `kokloop_ctrl` and its parts, one module a file |
| `model/` | the blocks' real-number models (`model/README.md`) |
| `tb/` | the logic bench's Icarus test benches (the loop case bench, the reset test) |
| `benches/` | the signoff benches (vco, phases, pump, lock, logic) and each block's design bench (`*_tb.sp`, gathered in `benches/blocks.toml`); `benches/cells/` bench-only cells (the lane load); `benches/behavioural/` the bring-up stand-ins and steps |
| `signoff/` | the configuration, the copy of the locked limits, the pending list |
| `doc/` | interfaces, registers, the review table, the bring-up record, plots |
| `notes/` | one note for each design failure met: symptom, cause, fix, run |
| `tests/` | the tests of the benches' measurement code (`make test`); `tests/faults/` the planted faults |
| `tools/` | the bench-time report of `make check` |

## Open items

`signoff/pending` lists every row not met and every part of the specification not
built yet; CI prints it. In short: the logic's flow, the model bench and
`loop.py`, the agreement and jitter benches, the ring's layout, three of the four
faults, the PFD's reset input and the divider's first period after release, the
datasheet, and the rows they carry.
