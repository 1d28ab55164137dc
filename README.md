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
`doc/interfaces.md`. The logic (SystemVerilog), the models, the jitter budget
and the ring's layout are not built yet (see "Open items").

## Results

Every figure names the run that made it and what it comes from. All are from
schematics with estimated wire loads (no block is drawn yet); none is from the
model or an extracted layout.

The last full run: `.ci/run` (`make check`) in a clean clone of commit 9c187b2,
2026-12-21 from 21:34 UTC, 3522 s (59 min) on 8 cores against the 30-minute aim
("CI run" below; each bench run's wall time is in its log: the lock at tt 32 min,
each pump run 7…15 min, each phases run 3…5 min, each vco run 2…4 min). It ended
SIGNOFF FAIL on one item only: `static_phase_error_mismatch`, whose bench gave no
value on 4 of 10 seeds, was not yet in the pending list; the list now carries it,
and every other failing item of that run stands there (checked item by item
against the run's report). A full run of the list as it now stands was not made
in this session.

| row | limit | figure | run |
|---|---|---|---|
| range_low (vco) | ≤ 400 MHz | 399.4 MHz at the worst point (ff, −40 °C); 147.7 … 399.4 MHz over tt, ss, ff at −40 and 125 °C | CI run, bench vco |
| range_high (vco) | ≥ 800 MHz | 1243 MHz at the worst point (ss, 125 °C); up to 2207 MHz | CI run, bench vco |
| band_overlap (vco) | ≥ 10 % | 25.8 % at the worst point (ss, −40 °C) | CI run, bench vco |
| phase_spacing (phases) | ≤ 8 ps | 0.36 ps at the worst corner (ss); 0.25 ps at tt, 0.002 ps at ff | CI run, bench phases |
| phase_spacing_mismatch | ≤ 8 ps, 10 seeds | **missed: 8.24 ps** (seed 9; ten seeds 3.49 … 8.24 ps) — pending | CI run, bench phases |
| static_phase_error (pump) | ≤ 150 ps | 28.8 ps at the worst corner (ss); 14.2 ps at tt, 24.9 ps at ff | CI run, bench pump |
| static_phase_error_mismatch | ≤ 150 ps, 10 seeds | **not measured on 4 of 10 seeds** (the bench's own consistency check trips); the six that ran give 11.4 … 82.9 ps — pending | CI run, bench pump |
| spur (pump) | ≤ −32 dBc | −62.7 dBc at the worst corner (tt); −63.9 dBc at ss, −69.4 dBc at ff | CI run, bench pump |
| lock_typical (lock) | ≤ 100 ps | 42.1 ps: every block on transistors, band 34, VI0 0.882 V, K 312 MHz/V, trim 49, started 1.69 ns off, run to 1.5 µs | CI run, bench lock |
| power (lock) | ≤ 13.5 mW | 8.38 mW, locked at 800 MHz, lane loads included | CI run, bench lock |
| lock_corners (lock) | ≤ 100 ps | not run in CI (about an hour a corner): pending | — |
| bandwidth, peaking, damping, gain spread, lock time (model) | | the model is not built: pending | — |
| jitter (model estimate) | ≤ 12 ps | the jitter budget is not built: pending | — |
| model against transistors | ≤ 20 % | the agreement bench is not built: pending | — |
| logic bench, reset, flow, logic power | | the logic is not built: pending | — |

Each block's supply power in the locked loop at tt, 800 MHz (lock bench, the
same run; design review R8):

| block | power | budget line |
|---|---|---|
| ring | 1.73 mW | ring 4.5 mW |
| eight phase buffers with their taps | 4.71 mW | buffers, taps and lane loads 6.5 mW: 5.07 mW together |
| eight lane loads (their samplers' own supply) | 0.36 mW | (same line) |
| divider and the seven tap dummies | 0.68 mW | divider 1.0 mW |
| PFD | 0.06 mW | PFD, pumps, VP0 buffer, bias 1.2 mW: 0.91 mW together |
| both pumps | 0.32 mW | (same line) |
| loop filter (VP0 buffer) | 0.20 mW | (same line) |
| bias | 0.32 mW | (same line) |
| total | 8.38 mW | 13.5 mW (14 mW less the logic's 0.5 mW) |


Plots: `doc/plots/tuning.png` (every band at tt, 25 °C: `signoff sim
signoff/kokloop.toml vco --corner tt --at temp=25`, schematic) and
`doc/plots/lock.png` (the lock bench at tt, schematic). The bring-up of the
first loop, from the behavioural loop through one swap per block, is in
`doc/bringup.md`; the review findings and their runs in `doc/review.md`.


## Commands

- `make check` — the tests: `signoff run`, whole, on each configuration in
  `signoff/` (this is what CI runs, through `.ci/run`). It also prints each bench
  run's wall time and the core count, and the pending list.
- `make lock` — the transistor loop at typical: prints its lock figures and plots
  `doc/plots/lock.png`.
- `make sweeps` — the oscillator bench at every corner and both temperature ends;
  `make lock-corners` — the transistor loop at ss and ff (about an hour each);
  `make plots` — the tuning plot from its own tt, 25 °C run, and the lock plot
  from the last `make lock`.
- `make blocks` — each block's design bench at tt, ss and ff, through
  `benches/blocks.toml`; one of them alone with, for example,
  `signoff sim benches/blocks.toml cp_tb --corner tt`.

The project needs `signoff`, the machine's sign-off command (with ngspice and the
SKY130 kit under `$PDK_ROOT`), and Python 3 with NumPy (matplotlib for the plots).
signoff's last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF
OPEN means every failure stands in `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks (pfd, cp, lf, bias, ring, phbuf, div, divtap) and the top level |
| `benches/` | the signoff benches (vco, phases, pump, lock) and each block's design bench (`*_tb.sp`, gathered in `benches/blocks.toml`); `benches/cells/` bench-only cells (the lane load); `benches/behavioural/` the bring-up stand-ins and steps |
| `signoff/` | the configuration, the copy of the locked limits, the pending list |
| `doc/` | interfaces, the review table, the bring-up record, plots |
| `notes/` | one note for each design failure met: symptom, cause, fix, run |
| `tools/` | the bench-time report of `make check` |

## Open items

`signoff/pending` lists every row not met and every part of the specification not
built yet; CI prints it. In short: the logic and its flow, the models and the
model bench, the agreement and jitter benches, the ring's layout, the faults, the
datasheet, and the rows they carry.
