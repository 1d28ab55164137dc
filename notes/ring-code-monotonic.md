# ring: frequency fell when a control group switched in

**Symptom.** The full band table at tt 25 C (vco bench, schematic) had the
frequency at VI = 0.45 V fall at every code where B3 or B4 turns on: 397 -> 379
MHz at 7 -> 8, 497 -> 441 MHz at 15 -> 16, and the same at 23 -> 24, 39 -> 40,
47 -> 48, 55 -> 56. At VI = 1.25 V the same steps rose. The code was not
monotonic.

**Cause.** Each switched control group is a complementary pair: its NMOS adds
current to VBP as VI rises; its PMOS twin feeds VBP beside the diode and so
takes current away from the diode, most at the bottom of VI. Switched in, a
group's net effect on the diode current at VI = 0.45 V is minus its PMOS
current, more than the one unit that the code step adds.

**Fix.** The B2, B3 and B4 fixed legs carry extra units that cancel their
group's PMOS share at VI = 0.45 V (now 1, 3 and 16 units). Too few (7 for B4)
left 15 -> 16 non-monotonic at 125 C; too many make the step at -40 C eat into
the overlap (3 and 10 for an earlier sizing gave +12 % and 53 % overlap at tt).
