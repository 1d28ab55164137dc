* Oscillator and divider of the lock bench's settling run

* Bench-only: the lock bench fits it at its corner from its own ring runs.
* f = f0 + ki (VI - v0) + kp (VP - v0) + kc ((VI + VP)/2 - v0)^2
.subckt vcodiv_bh VI VP DIV VSS f0=800e6 v0=0.85 ki=180e6 kp=120e6 kc=0
+ cvi=0.25p cvp=0.17p fnom=800e6 n=16 tfirst=20n vdd=1.8

* control-port loads of the ring
Cvi VI VSS {cvi}
Cvp VP VSS {cvp}

* Integrate only the phase's deviation from an fnom ramp, in ring periods:
* it stays within a period or two of zero, so its relative tolerance is a
* picosecond or less where the whole phase would give tens.
Bth VSS th I={1e-9*(f0 - fnom + ki*(v(VI) - v0) + kp*(v(VP) - v0)
+ + kc*pwr((v(VI) + v(VP))/2 - v0, 2))}
Cth th VSS 1n

* divided clock: rises each n periods, the first at tfirst, low before it
Bdiv drv VSS V={vdd/2*(1 + tanh(70*sin(6.283185307*(fnom*(time - tfirst) + v(th))/n)))
+ *(1 + tanh(40*((fnom*(time - tfirst) + v(th))/n + 0.25)))/2}
Rout drv DIV 1k

* Load the edge with far more charge than chgtol, so that the step control
* resolves it: the detector's few femtofarads would let a long step cross it.
Cdrv drv VSS 1p

.ends vcodiv_bh
