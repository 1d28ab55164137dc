# kokloop — review table

One line for each finding of the plan's design review (the document "kokloop —
design review of the plan", findings R1…R9), and one for each case of the second
review of the plan (C1…C4): the test or run that answers it, its status, and the
run that shows it. Transistor figures are from schematics with estimated wire
loads (no block is drawn yet); the logic bench's are from the real-number models
with hand-chosen tt-like parameters; none is from an extracted layout. "CI run"
means `signoff run signoff/kokloop.toml` in the clean-clone run of `.ci/run` of
2026-12-21 (21:34 UTC); a design bench is named with its command. "Not built
yet" means the part that carries the test does not exist; such parts stand in the
pending list (`signoff/pending`) under their own key.

## Design review of the plan

| finding | test or run | status | run that shows it |
|---|---|---|---|
| R1 — Kvco count too coarse | divider: a gated 14-bit ripple counter on a TSPC ÷2 of CK, CALEN retimed inside by two static flops (`spice/div.sp`); the logic counts ring/2 over 256 REF cycles at both ends of VI and sets TRIM = T·N/Δc (`rtl/cal.sv`); logic-bench cases with the model's gain at 0.5 and 3 times the nominal (6:1) at N = 8, 12, 16 | counter built and counting exactly (100 ÷2 periods read 100, held, cleared) at tt, ss, ff; K·Ii/N at 1.005 … 1.075 of the value T sets over the 6:1 gain and N = 8, 12, 16 (within ±20 %); the model bench's `gain_spread` not built yet | `signoff sim benches/blocks.toml div_tb --corner tt,ss,ff`, `cal_ok` = 1; `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters), cases gain_low_n8 … gain_high_n16 |
| R2 — bandwidth ignores the ripple pole and the PFD's sampling | loop.py over gain × Rp·Cp × delay in the model bench, agreement with the full H | not built yet (model). The bring-up loop's numbers on the full G(s): 2.04 MHz, 0.80 dB | `python3 benches/behavioural/loopnumbers.py` (calculation) |
| R3 — ring range at the corners | vco bench at every corner and both temperature ends on the first ring, before the band table was frozen (four points of the first full table ran; its ff run did not finish), then on the ring as it stands | met at all six points: f_low 252.7 … 319.1 MHz (≤ 400; ff −40 °C is the tightest), f_high 1009 … 1535 MHz (≥ 800) | vco, six points, 2026-12-25 (schematic) |
| R4 — a band that misses the target | bands overlap ≥ 50 % at tt (vco bench); binary search on B then the nearer of b and b + 1, a band kept only if its counts at both ends of VI clear the target by the margin, cal_fail at the code ends or after two re-searches (`rtl/band_search.sv`, `rtl/cal.sv`, `rtl/seq.sv`); logic-bench cases (table shifted half a step, target above the top band) | overlap 68.6 % at tt 25 °C (≥ 50 %), 51.7 % at tt −40 °C, 76.0 % at tt 125 °C, least 25.8 % (ss −40 °C) against the 10 % row; the band code is not monotonic at 31/32 at tt 125 °C, ss 125 °C, ff −40 °C and ff 125 °C (row code_monotonic, pending; notes: ring-code-31-32); shifted table locks at N = 13; target above the top band ends in cal_fail (cause 1) 12.9 µs after reset with the pumps never enabled | CI run, bench vco; `signoff sim signoff/kokloop.toml vco --corner tt --at temp=25`; `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters), cases band_shift_n13 and top_band |
| R5 — damping on two biases | VP0 a transistor buffer of VI (`spice/lf.sp`, offset ≤ 5.3 mV); Kp/K a width ratio in the ring (VP devices 2/3 of the VI devices) | Kp/K 0.390…0.402 at the 800 MHz point over all six points; the model's ζ from Kp and Ki at the VI ends not built yet | CI run, bench vco (`kp_ratio`); `signoff sim benches/blocks.toml lf_tb` (offset) |
| R6 — divider tap loads stage 1 unevenly | no ninth buffer; every buffer has an OUTD tap, P0's into the divider, the other seven into `divtap`, a copy of the divider's input stage; phases bench without mismatch, all eight spacings | systematic spacing error 0.25 ps at tt (< 1 ps); the bench runs the ring, buffers, taps and lane loads, not yet the whole top (pending `phases-full-top`) | CI run, bench phases, tt |
| R7 — lock declared from a count | PERR from the PFD (`spice/pfd.sp`): a registered flag set when one side outlasts a delay line; lock = PERR clean for 64 cycles and the ring/2 count within one of M·N/2, windows launched on REF's falling edge, DIV's activity seen through a Gray counter (`rtl/lock_det.sv`); logic-bench cases | PERR built, window 340 ps at ff, 670 ps at ss, 470…480 ps at tt with mismatch (2 of 3 seeds); PERR low at the static phase error at tt, ss, ff; no lock declared with PERR held high, nor at exact frequency with a 1.03 ns phase error; lock held without a drop while the loop's REF swept −1 … +1 ns against the logic's clock with crossings moved at random within ±100 ps | `signoff sim benches/blocks.toml pfd_tb`; pump bench `perr_at_lock` = 0; `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters), cases perr_held, phase_offset, sync_sweep |
| R8 — PFD, pumps and bias power line | the lock bench prints each block's supply power beside `power_mw` | met: PFD 0.06, pumps 0.29, VP0 buffer 0.20, bias 0.38 mW: 0.94 mW against the 1.2 mW line; the loop 11.71 mW against 13.5 mW | lock, tt, 2026-12-25 (schematic) |
| R9 — CI time | every CI run logs each bench run's wall time and the core count (`make check`, `tools/bench_times.py`); the README states the last full run's total | the CI run took 3522 s (59 min) on 8 cores: over the 30-minute aim. The lock at tt is 32 min of one thread and starts only when the pump's ten mismatch seeds (7…15 min each) have taken their slots; the loop at ss and ff (about an hour each) is left out of CI (pending `lock_corners`) | CI run log (`make check`) |

## Second review of the plan

| case | test or run | status | run that shows it |
|---|---|---|---|
| C1 — a band chosen at one temperature need not hold lock at the other end | the ring's bands mirrored from the bias block's band reference IREF_B, whose fall with temperature cancels the ring's own drift (`spice/ring.sp`, `spice/bias.sp`); the vco bench's band hold check: for every target 50·N MHz, every band that the search can keep at one temperature end is run at the other, and the best must reach the target within VI = 0.45 … 1.25 V (row band_hold) | met at five of six points (least margin +0.087 V, ss −40 °C); missed for bands chosen at ss 125 °C: 2 of 9 targets (400, 600 MHz), pending `kokloop:spec:band_hold`; drift at fixed VI over the kept bands −1.0 … +3.8 % at tt, +0.7 … +7.9 % at ss, −7.0 … −2.4 % at ff (pending `ring-drift`; notes: ring-band-drift-attempts) | `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 6` |
| C2 — writing N after start-up keeps the old band and trim | an accepted write of N clears lock and the count of losses, holds the divider's RSTB low, takes N there and restarts at band search (`rtl/regs.sv`, `rtl/seq.sv`); logic-bench case | met in the model: after a loss (count at one) and a relock at N = 16, a write of N = 10 cleared lock and the count, N changed only with RSTB low, and the loop relocked at band 24 with K·Ii/N at 1.024 of its target | `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters), case n_change |
| C3 — PERR window below the allowed static phase error | PERR window measured in the PFD's design bench at every corner; held above 150 ps plus jitter | window 340 ps at ff (−40 °C, 1.89 V), 670 ps at ss; static phase error 14…29 ps at tt, ss, ff with PERR low there; the window under mismatch at ff is not run yet (pending `perr-window-mismatch-ff`) | `signoff sim benches/blocks.toml pfd_tb --corner ff,ss`; CI run, bench pump |
| C4 — the half-cycle delay in G(s) overstates bandwidth | loop.py with H = G/(1+G*), G* the sampled sum, and the loop-gain target raised for margin at the low end | not built yet (loop.py); the rule stands in pending `model` | — |

## Review of the first loop

Findings F1, F2, F7, F9, F10, F12, F13, G1 and G3 are answered below, and the
logic's half of F4, F8, G2 and G5. F3, F5, F6, F11, F15 and G4 belong to parts
not built yet and stand in the pending list as `kokloop:spec:static_phase_error_mismatch`,
`pfd-drive-loads`, `cp-enable`, `phases-taps`, `loop-speed` and `pump-low-trim`.
F14 is answered by the files' style and is not a row.

| finding | test or run | status | run that shows it |
|---|---|---|---|
| F1 — the band current set by gates at VDD and at the logic's high level | every band leg a unit NMOS mirrored from IBAND (the bias block's IREF_B = fref·Csb·Vgs, falling about 26 % from −40 to 125 °C) or from two references derived from it, the B bits only switches (`spice/ring.sp`, `spice/bias.sp`); the vco bench prints the supply push at 800 MHz and each kept band's drift | push −34 … +514 MHz/V over the six points (1.16 GHz/V before, cold, tt); drift at fixed VI −1.0 … +3.8 % at tt, +0.7 … +7.9 % at ss, −7.0 … −2.4 % at ff against 5 %, pending `ring-drift` after seven attempts (notes: ring-band-drift-attempts) | `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 6` |
| F2 — the band code not monotonic; the overlap figure hides it | overlap as min(fhigh) − max(flow) of each adjacent pair; row code_monotonic counts falling steps | the code rises at tt and ss; at ff band 16 starts 1.1 … 1.5 % below band 15 at VI = 0.45 V, pending `kokloop:spec:code_monotonic`; least overlap 22.2 % (ss 125 °C) | `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 6` |
| F9 — the common-mode latched state | the ring's latch at 0.6 of the main inverter (0.42 held the state at 125 °C); design bench ring_latch_tb, one run at each corner from the latched state with S1N 50 mV low, band 63, VI = 0.85 V | the ring leaves the state in 0.90 ns at tt, 1.14 ns at ss 125 °C, 0.83 ns at ff −40 °C | `signoff sim benches/blocks.toml ring_latch_tb --corner tt,ss,ff` |
| G3 — the band reference outside the benches that judge it | the pump bench's spur run and the lock bench drive the ring from the running bias block; the spur sums the ring's gain to IREF_B times the reference's ripple at fref with both control ports'; the vco and phases benches and the pump's ring-gain runs feed IBAND from a source set to IREF_B as a run of the bias block gives it at the same corner and temperature | spur met at every corner with the reference's ripple counted (pump bench); the benches fed from a source stand in pending `ring-reference-source` | CI run, benches pump and lock |
| F7, G1 — CI would not fit a 2-core machine | the lock at tt in the two-run form, the pump's seeds without ring search, Kvco or spur and one run a VI point, the phases bench's short search runs; `make check` runs four benches at once and prints each run's start, wall time and the core-minute total | the four transistor benches' runs add up to about 84 core-minutes against their 110 (README, "Bench cost"); no run over 15 minutes | `signoff sim signoff/kokloop.toml BENCH` at each corner and `--samples 10`; CI run log (`make check`) |
| F10 — the lock figure is the tail of the start-up | the lock bench runs until the error has held within 100 ps for 64 cycles and judges those 64, prints VI's slope over them and the start error measured with the pumps on; a run that never holds prints its best figure and fails | whole loop 80.1 ps from cycle 12 (start 1000.2 ps, VI −1.03 mV/µs); two-run form 97.4 ps from cycle 43 (start 1000.4 ps) | `make lock`; `signoff sim signoff/kokloop.toml lock --corner tt` |
| F12 — block design runs cannot be repeated | `benches/blocks.toml` and `make blocks`; every command cited in `notes/` and `doc/` runs on a clean clone | cp_tb, lf_tb, bias_tb and pfd_tb ran through it at tt | `signoff sim benches/blocks.toml cp_tb --corner tt` and the others |
| F13 — measurement code untested, defaults that pass | `tests/` (pytest, `make test`, run by `make check`): edge crossings, REF/DIV pairing, the settled window, slopes, integrals, the spur, both file readers and the bench-time report, the oscillator bench's band table (overlap, falling steps, kept bands), VI for a target and its secant, and its output reader, each with a known answer, both orders where a worst or first is picked, and bad input that must fail; the PFD bench fails when PERR never fires | 162 tests pass | `make test` |
| F4 — the PFD has no reset | the logic holds its RSTB output low until the loop closes and releases it on REF's falling edge (`rtl/seq.sv`); the PFD model honours it | logic built: every case closes the loop through RSTB; the transistor PFD has no RSTB pin yet (pending `pfd-reset`) | `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters) |
| F8 — the divider loads N without synchronisation | N reaches the divider only while RSTB is low, and the sequencer holds RSTB low through a change of N | logic built: no case changed N with the divider running; the transistor divider's side is pending (`div-start`) | `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters), check "N never changed while the divider ran" in every case |
| G2 — the drift budget as the search margin | register MARGIN (default 14/256 of the target, 5.5 %) on both sides of the target at the ends of VI (`rtl/cal.sv`); the vco bench checks every target at each corner and temperature end (row band_hold) | logic built: each lock case checks that the band kept clears the target by the margin at both ends; band hold met at five of six points, missed at ss 125 °C (2 of 9 targets), pending | `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters); `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 6` |
| G5 — the first DIV edge after release | PRESET and RSTB released on REF's falling edge (`rtl/seq.sv`); lock compares the count with M·N/2 | logic built, and the divider model's first edge comes ⌊N/2⌋ ring cycles after release; the transistor divider's first period is pending (`div-start`) | `signoff sim signoff/kokloop.toml logic --corner tt` (model with hand-chosen tt-like parameters) |

## Review of part 3

| finding | test or run | status | run that shows it |
|---|---|---|---|
| H2 — the plates' hold node collapses in level 1 | VPL from a native source follower with an IBAND unit as its idle load (`spice/ring.sp`); design bench ring_band_tb: 300 ns from the vco bench's kick with the top-level loads, frequency 20 ns in and settled, the plates' extremes and VPL over the last 35 ns | met at tt: VPL 0.773 V in level 0 (band 8) and 0.804 V in level 1 (band 24), the floating CB plates of level 1 at +0.093 V and above, no plate below −0.09 V, the frequency over the last 40 ns unchanged in both (notes: ring-vpl-hold) | `signoff sim benches/blocks.toml ring_band_tb --corner tt --at band=8,24 --at vi=0.45 --at iband=9.513 -j 2` |
| H1 — the ring too slow to survive drawing | the vco bench's f_high at ss 125 °C against 1.25 GHz, with f_low at ff −40 °C, overlap, code steps, K at 800 MHz, ring power and the latched-state run on the same ring | two attempts, neither on main: the first reached 1.38 GHz but fell on K at ss and power; the second gives 1434 MHz at ss 125 °C, 363 MHz at ff −40 °C, 4.14 mW at tt and K 248 … 533 MHz/V, but its code falls at the level boundaries by up to 22 % at ff −40 °C, since the ring compresses at ss 125 °C; main's ring reads 1009 MHz; pending `range-high-margin` (notes: ring-speed-for-drawing) | settled scratch runs of each attempt's ring (schematic), listed in the note |
| H12 — the bottom of VI dead at ff −40 °C | the gain at the ends of VI's range against its peak, VI = VP in 0.1 V steps; the vco bench prints the least ratio at every point (gain_end_ratio_min) | main's ring: −0.010 at ff −40 °C (band 16), 0.097 at tt −40 °C; two attempts, neither on main: twice the degeneration gave 0.82 / 0.72 in band 31 at ff −40 °C, and with twins twice as strong the least is 0.199 (band 63, top of VI, ff −40 °C); pending `tuning-window` (notes: ring-tuning-window) | `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 3`; settled scratch runs of the attempts (schematic) |
| H4 — the band table read before the ring settles | every vco point starts from a settled state of its level (ring nodes, plates and VPL from a 20 ns settling run of the level's eighth code), the bias nodes from the point's own operating point; the table's first period against 300 ns runs in bands 8, 24, 40, 56 at both ends of VI | within 0.27 % at tt 25 °C, 0.52 % at ss 125 °C and 0.41 % at ff −40 °C against 0.1 % (first period after the kick: up to 3.7 % fast); the rest is VBP's recovery from the restart; a start from two settled points a level gave 0.14 % at ss 125 °C and was not kept; pending `vco-settled-periods` (notes: vco-settled-start) | `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 3` and 300 ns runs of its decks (schematic) |
| H3 — the remaining band drift is structural | none before the specification is built (seven attempts) | pending `ring-drift` and `kokloop:spec:band_hold` | vco bench, six points |
| H13 — a bench starts the bias block from an unphysical operating point | every bias-only run (phases, pump, vco, the ring runs of lock and pump) and bias_tb power the bias block up from every node at 0 V with VDD ramped and PD low, never from `op`; the lock bench's bias and pumps power up alike; a run that puts a node more than 0.3 V outside the rails fails | the phases bench gives a figure at all ten seeds (3.01 … 5.72 ps; seed 7 3.37 ps, seed 10 5.07 ps) (notes: ci-cost-bias-runs) | `signoff sim signoff/kokloop.toml phases --corner tt --samples 10`; `signoff sim benches/blocks.toml bias_tb --corner tt` |
| H9 — CI over its allowance | the phases bench feeds IBAND from its own bias-only run; bias-only runs stop once IREF_B has settled; `tools/bench_times.py` prints the four benches' sum against their 110 core-minutes | not met: phases 40.6 and pump 61.6 core-minutes on a loaded host, against 51.5 and 60.4 in the last quiet CI; pending `ci-time` | the clean-clone CI's bench-time report |
| H7 — the lock figure cannot exceed its limit | lock_typical is the worst error over the last 64 of the settling run's 150 cycles; the bench prints the cycle from which every later error stayed within 100 ps and fails when fewer than 64 follow it; the run starts at the VI = VP where the fit, from one warm stepped run of the ring, gives 800 MHz; known-answer tests of the judging, power, start and follow code (tests/test_lock.py) | met: 27.4 ps, within 100 ps from cycle 49 (undershoot to about −130 ps, where the old start gave −272 ps) (notes: lock-judging) | `signoff sim signoff/kokloop.toml lock --corner tt`; `make test` |
| H8, J3 — the ten-cycle transistor run cannot fail on a bad fit | the fitted deck runs the same ten cycles from the same start, with f0 moved to the warm ring's frequency at the settled VI, VP and IREF_B, and the bench prints the gap at cycle 10 | not met: from a start where the carried warm ring runs at 800 MHz, the transistor loop ends 328 ps from the fitted one against 20 ps, its ring about 0.3 % faster in the loop than in the ring deck; reported, not gated; pending `lock-check-follow` (notes: lock-judging) | `signoff sim signoff/kokloop.toml lock --corner tt` |
| (found in H8's work) the ring's tuning port is slow | the lock bench's warm gain runs read VI's step response | a pole near 9 MHz at tt 25 °C (VTUNE, about 17 ns); pending `ring-tuning-pole` (notes: ring-tuning-pole) | `signoff sim signoff/kokloop.toml lock --corner tt` |
| (after part 3) buffer skew over its spacing share | phase_spacing_3sigma: 30 draws, worst gap mean + 3σ, nothing ahead of the ring in the deck | met, 6.93 ps (seed 1 6.78 ps; 9.74 ps before), ring stages and buffer stage 1 twice as wide (notes: phbuf-spacing-tail) | phases, tt, 30 draws (schematic) |
