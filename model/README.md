# kokloop models

Each analog block has a SystemVerilog real-number model here, and
`kokloop_model` joins them with the top level's pins in logic form. The models
are event driven: the ring's edges are solved from its phase, which is carried
in closed form along the filter's trajectory, so the ring needs no time step.
While a pump drives or the preset moves VI, the filter takes the pumps'
currents again every 1 ns, because their compliance follows VI and VP.
They run in Icarus (`iverilog -g2012`); 40 µs of loop at 800 MHz takes about
2 s.

| file | block |
|---|---|
| `kokloop_params.sv` | reads the parameter file named by `+params=FILE` (below) |
| `bias_model.sv` | IREF_I (scaled with the reference frequency), IREF_P, the eight VPRE taps, settling, PD |
| `pfd_model.sv` | tri-state detector with its reset pulse, RSTB and PERR |
| `cp_model.sv` | IREF·TRIM/16 on each side, its compliance table, EN, the steering node on OUT |
| `lf_model.sv` | C1 with its leakage, Rp and Cp to VP0 = VI plus the buffer's offset, VP's own capacitance, the preset gate |
| `ring_model.sv` | f(band, VI) from a table plus Kp·(VP − VI) |
| `phbuf_model.sv` | P0's buffer: delays to the lane output and to the divider's tap |
| `div_model.sv` | the divider's contract (RSTB, N taken only in reset, first edge on CK edge ⌊N/2⌋ after release) and the calibration counter |
| `kokloop_model.sv` | the top level: the blocks joined as in `spice/kokloop.sp` |

The divider model follows the design document's divider: released on a REF
falling edge, its first edge comes ⌊N/2⌋ ring cycles later, near the next REF
rising edge. The transistor divider in `spice/div.sp` does not do this yet: its
first edge comes two ring cycles after release (signoff/pending, `div-start`).

Who uses them: the logic bench (`benches/logic.py`, `signoff sim
signoff/kokloop.toml logic`) closes the logic `kokloop_ctrl` around
`kokloop_model` with parameter files that each of its cases writes in its run
folder from hand-chosen, tt-like numbers. A model bench that measures the
blocks at each corner and writes the file from those measurements, and
`loop.py` with the loop's equations, are not built yet (signoff/pending,
`model`).

## Parameter file

Every number the models use comes from one text file, named on the
simulator's command line with `+params=FILE`.

- One name and its numbers a line, separated by spaces: `lf_c1 60e-12`.
- SI units (s, Hz, A, V, F, ohm), written as plain numbers: digits, sign,
  point and exponent only. `18k` stops the run; it is never read as 18.
- A line whose first word starts with `#` is a comment.
- Tables are pairs: `cpi_up 0.1 0 0.3 0.9 0.45 1 ...` is a gain of 0 at 0.1 V,
  0.9 at 0.3 V and 1 at 0.45 V, OUT rising. Per-band lines start with the
  band code: `ring_f 33 0.45 612e6 0.85 781e6 1.25 905e6`.
- There are no defaults. A missing name, a value that is not a number, a
  table out of order or a band that the ring runs in without a `ring_f` line
  stops the simulation with an error.

| name | unit | meaning |
|---|---|---|
| `vdd` | V | supply |
| `bias_fref` | Hz | reference frequency at which `bias_iref_i` holds |
| `bias_iref_i` | A | integral reference current; the model scales it with the reference frequency it sees (fref·Csc·VR) |
| `bias_iref_p` | A | proportional reference current (VR/Rb) |
| `bias_t_settle` | s | PD falling to usable currents; before it the model gives no current and VPRE = 0 |
| `bias_vpre` | V | the eight preset taps, PRE = 0 to 7 |
| `pfd_t_delay` | s | REF or DIV rising edge to UP or DN rising |
| `pfd_t_reset` | s | reset pulse: UP and DN both high this long after the later edge |
| `pfd_window` | s | PERR is high for the cycle after one whose UP and DN edges differ by more than this |
| `cpi_up`, `cpi_dn` | pairs of V and 1 | integral pump's source and sink current over IREF_I·TRIM/16, against OUT |
| `cpp_up`, `cpp_dn` | pairs of V and 1 | the same for the proportional pump |
| `cpi_csw_up`, `cpi_csw_dn` | F | the integral pump's steering node, on VI while that side drives |
| `cpp_csw_up`, `cpp_csw_dn` | F | the same for the proportional pump, on VP |
| `lf_c1` | F | capacitance on VI |
| `lf_i_leak` | A | current drained from VI at all times (positive lowers VI) |
| `lf_rp` | ohm | Rp, VP to VP0 |
| `lf_cp` | F | Cp, VP to VP0 |
| `lf_cvp` | F | VP's other capacitance to ground |
| `lf_rpre` | ohm | the preset gate, VPRE to VI |
| `lf_vp0_off` | pairs of V and V | the VP0 buffer's offset VP0 − VI, against VI |
| `ring_f` | band, then pairs of V and Hz | ring frequency against VI with VP = VI, one line a band |
| `ring_kpr` | band, then pairs of V and 1 | Kp/K against VI, the proportional port's share of the gain |
| `phbuf_t_out` | s | ring node S1P to the lane clock P0 |
| `phbuf_t_tap` | s | S1P to the tap that clocks the divider |
| `div_t_delay` | s | divider clock rising edge to DIV rising |

## How the models use them

The ring's frequency is f = F(band, VI) + Kp·(VP − VI), with F the band's
table and Kp = (Kp/K)·dF/dVI. Between table points F is a cubic Hermite curve
whose slopes are three-point differences, so K is continuous; beyond the end
points F goes on along the end slope. A band of one point has a fixed
frequency and no gain. A band without a `ring_kpr` line takes the ratio of the
nearest band that has one.

The filter holds VI on `lf_c1`, less `lf_i_leak`. VP relaxes to
VP0 = VI + `lf_vp0_off` through `lf_rp` with the time constant Rp·(Cp + Cvp),
pushed by the proportional pump. The ring integrates its phase in closed form
along the exponential and linear pieces of VI and VP between events.

Each pump gives IREF·TRIM/16 times its table's gain at the present OUT
voltage, so the current falls off near the rails as the transistors' does.
While one of its sides drives, that side's steering node (`*_csw_*`) hangs on
the output: it joins at the node's resting level and leaves holding its own
charge. On VP, whose own capacitance is small, this keeps back a share
Csw/(Cp + Cvp + Csw) of every proportional charge packet.
