#!/usr/bin/env python3
"""Loop numbers of the bring-up stand-ins (benches/behavioural/standins.sp):
fn, zeta and the ripple pole from the second-order core, and the closed-loop
-3 dB bandwidth and peaking of the plan's full open loop

  G(s) = (1/2 pi N) [K Ii/(C1 s^2) + Kp Ip Rp/(s (1 + s tau_p))] exp(-s Td)

(architecture, "Loop and the technique"), with the stand-ins' values: ring gain
K = 2 pi 300 MHz/V with Kp/K = 0.4, IREF_I = 10 uA and IREF_P = 20 uA at the
lock bench's trim for that gain (51), C1 = 60 pF, Rp = 18.6 kOhm, Cp = 0.7 pF,
Td = Tref/2. A calculation on the stand-ins' values, not a simulation.
"""
import numpy as np

N, FREF = 16, 50e6
K = 2 * np.pi * 300e6
KP = 0.4 * K
TRIM = 51
II, IP = 10e-6 * TRIM / 16, 20e-6 * TRIM / 16
C1, RP, CP = 60e-12, 18.6e3, 0.7e-12
TAUP, TD = RP * CP, 0.5 / FREF

wn = np.sqrt(K * II / (2 * np.pi * N * C1))
tau2 = KP * IP * RP * C1 / (K * II)
f = np.logspace(4, 8, 20000)
s = 2j * np.pi * f
G = (K * II / (C1 * s ** 2) + KP * IP * RP / (s * (1 + s * TAUP))) * np.exp(-s * TD) / (2 * np.pi * N)
mag = 20 * np.log10(abs(G / (1 + G)))
print("fn_mhz = %.3f" % (wn / 2 / np.pi / 1e6))
print("zeta = %.3f" % (wn * tau2 / 2))
print("ripple_pole_mhz = %.2f" % (1 / (2 * np.pi * TAUP) / 1e6))
print("bw_mhz = %.3f" % (f[np.nonzero(mag > -3)[0][-1]] / 1e6))
print("peaking_db = %.3f" % mag.max())
