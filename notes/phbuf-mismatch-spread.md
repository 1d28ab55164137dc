# phbuf: delay spread under mismatch five times the phase-spacing budget

**Symptom.** First cut (input inverters n 0.5 / p 1.0, L 0.15; stage 2 n 1 / p 2;
stage 3 n 1.5 / p 3), schematic, tt, 30 mismatch samples
(`signoff sim benches/blocks.toml phbuf_tb --corner tt --samples 30 -j 1`; the
run then took its samples from a scratch row on `phbuf_tb.tpd_rise_ps`): sigma
of the INP→OUT rising delay 5.2 ps. Adjacent phases go through two independent
buffers, so the buffer's share of the spacing error is 3·√2·5.2 ≈ 22 ps against
its 4 ps (3σ) budget. Duty, delay match and power were all in budget at every
corner, so nothing but a mismatch run showed it.

**Cause.** The kit's threshold mismatch for `nfet_01v8`/`pfet_01v8` grows much faster
than 1/√(WL) at small sizes (the model multiplies by (1 + 0.43 at L 0.15),
(1 + 0.25/W) and (1 + 0.056/(WL))): about 44 mV sigma for n 0.5 × 0.15. The input
inverter turns a threshold offset into a time shift of offset / input slew
(about 9 mV/ps for the bench's 200 ps ramps). The weak cross-coupled pairs add
to it when they fight a small stage 1 (a pair three times stronger doubled the spread);
larger later stages do not help (their load slows stage 1).

**Fix.** Stage 1 is n 3 / p 6 (six times wider), stage 2 n 2 / p 4, stage 3
n 3 / p 6, couplers unchanged (minimum width, L 0.3). Scratch sweeps of stage-1 width
(a scratch copy of the design bench with the widths as parameters, 20 samples, tt)
gave sigma 4.5 / 1.7 / 1.4 / 1.0 / 0.8 ps for n 0.5 / 1 / 1.5 / 2 / 3 µm, with
1.9 / 3.8 / 5.7 / 7.5 / 11.3 fF per input. With n 3, two 30-sample runs read
sigma 1.24 ps (`signoff sim benches/blocks.toml phbuf_tb --corner tt --samples 30 -j 1`) and 0.86 ps
(the scratch copy; other draws), about 1.05 ps together, so the buffer's share of
the spacing is 3·√2·1.05 ≈ 4.5 ps: **at its 4 ps budget, not shown to be under it**.
The cost is 11.3 fF per input (over the 5 fF aim) and 0.63 mW (buffer and lane load,
tt). Spread times input capacitance is fixed by the kit's matching and the ring's
edge rate (sigma ~ 1/sqrt(area), C ~ area), so only a faster ring edge buys both.
The ring designer has to know of the heavier load (two inputs on each ring node).
The phases bench under mismatch on the real ring is the judge.
