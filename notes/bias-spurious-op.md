# bias: Rb node found a false operating point after `reset`

**Symptom.** First tt run of the design bench (`signoff sim benches/blocks.toml bias_tb --corner tt`,
schematic): in the second and third PRE runs IREF_P read 0 µA and the supply drew 1.8 mA
with PD high. The operating point printed by the run put node Y (the top of Rb) at
−625 kV.

**Cause.** With PD high, Y touched nothing but Rb (res_xhigh_po), an off PMOS drain, two
gates and the Miller capacitor. The kit's xhigh_po model has a voltage-dependent body
(the resistance grows with the voltage across it), so with a node otherwise floating the
DC solution is not unique; after `alterparam`/`reset` gmin stepping landed on a far one,
and M3's drain junction then broke down. Node X (the switched-capacitor node) also sat at
an arbitrary 1.6 V in power-down, which slowed the start.

**Fix.** PD now clamps X and Y to VSS with minimum NMOS switches (XXCL, XYCL): the power-down
state is defined, and both loops start from a known, discharged node. Same bench after the
fix: IREF_P = 20.10 µA, power 248 µW at tt in every PRE run.
