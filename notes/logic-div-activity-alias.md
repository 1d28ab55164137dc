# logic: lock lost in lock, DIV seen as stopped

**Symptom.** In the logic bench's window sweep (the loop's REF moved from −1
to +1 ns against the logic's, inputs jittered by ±100 ps) the controller lost
lock 15 µs into the sweep and searched again, although every lock window had
ended on the target (2048) and PERR was low.

**Cause.** The DIV activity check sampled a toggle flop clocked by DIV. In
lock DIV runs at exactly fref with a fixed phase to REF, so when its edge sits
in the sampling flop's aperture, samples two REF cycles apart can both catch
the same level of the toggle. Eight such samples in a row read as a stopped
divider.

**Fix.** DIV now clocks a two-bit Gray counter. Its value advances by one each
REF cycle in lock, so two samples two cycles apart always differ and the
check can at most miss one cycle. The sweep holds lock on seeds 62 to 67, with
one or two windows a run one count off as the count's own aperture is crossed.

**Run.** The logic bench's `sync_sweep` case, `signoff sim
signoff/kokloop.toml logic --corner tt`; to see the fault, put the toggle flop
back in `rtl/lock_det.sv`. Each case's command line is the first line of its
log, `case_sync_sweep.log`, in the run folder.
