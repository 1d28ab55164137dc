# Pumps: enabling them under a running loop sinks current for 300 ns

**Symptom.** Bring-up steps s2 and s3 (the transistor pumps swapped in, ring,
divider and buffers still stand-ins; `signoff sim
benches/behavioural/bringup.toml s2 --corner tt`, schematic): with the pumps
enabled 40 ns into the run and the reference 1 ns ahead, VP fell from 0.85 to
0.72 V and VI from 0.85 to 0.78 V over 300 ns while the detector asked for UP;
the phase error grew to 9.6 ns and was still 2.4 ns at 1.5 µs
(`phase_error_ps` 2380 and 2585 ps). Step s1 (detector only) locked to 26 ps.

**Cause.** With EN low the pump's PMOS reference is off and its gate line VGP
sits at VDD; when EN rises the line is pulled down by the 4-unit feed (IREF/4)
through the bias-line capacitor, so the source side takes about 300 ns to come
up while the sink side works at once. Every reset pulse then sinks charge that
no UP pulse returns.

**Fix.** The pumps are enabled before the loop closes: in the lock bench they
are on, idle, through the bias settling run, so the loop starts with them
settled, which is the sequencer's order too (EN raised while the preset gate
holds VI to its tap, the loop closed after). The pump's own start-up should
still be made symmetric (a pre-charged VGP, or the source and sink enabled
together through a soft start): it stands in the pending list under `cp-enable`.

**Run.** bring-up steps s2 and s3 as above; the lock bench after the fix,
`signoff sim signoff/kokloop.toml lock --corner tt`.
