* lane_load -- BENCH CELL, not IP: the load that one output lane puts on a phase
* buffer, used by the benches (vco, phases, phbuf_tb, lock) in place of the
* customer's lane until the lane itself is known.
*
* Ports: IN VDD VSS
*   IN   the phase buffer's OUT (near end of the lane's clock spine)
*   VDD  supply of the four sampler clock inputs
*   VSS  ground
* (The plan lists IN VSS; VDD is added for the samplers' inverters, as the
*  block interfaces page says.)
*
* Model of the lane (architecture plan, "Blocks", lane_load):
*   - the spine: 400 um of met3 as one pi section, 47 ohm with 35 fF at each
*     end (the capacitors are the spine's wire estimate);
*   - four sampler clock inputs at the far end, each a kit inverter
*     n W=1 / p W=2, L=0.15, whose outputs carry a 2 fF estimated wire each.
* Switched load seen by the buffer: about 70 fF of wire plus four inverter
* gates (a hand estimate of 4 x 6 fF), about 0.35 mW at 800 MHz (estimate; the
* phase buffer's bench measures buffer and lane together).
*
* The 47 ohm is the kit's met3 wire resistor. Its model (rsh 0.046 ohm/sq and a
* width bias) gives 47.0 ohm for w=0.414 l=400 at tt, 25 C (an operating-point
* run with the kit's models); the same device reads 87 ohm at ss 125 C high R
* and 26 ohm at ff -40 C low R, the kit's own spread for met3.

.subckt lane_load IN VDD VSS
* spine: pi section of 400 um met3
* est. wire: spine near end, half of 400 um met3
Cn   IN  VSS 35f
Rsp  IN  FAR sky130_fd_pr__res_generic_m3 w=0.414 l=400  ; 400 um met3 spine: 47 ohm at tt
* est. wire: spine far end, half of 400 um met3
Cf   FAR VSS 35f

* four sampler clock inputs: kit inverters n 1 / p 2, L 0.15 (the lane's given load)
XN1 O1 FAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sampler clock input 1, given size
XP1 O1 FAR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sampler clock input 1, given size
* est. wire: sampler 1 clock net
C1  O1 VSS 2f
XN2 O2 FAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sampler clock input 2, given size
XP2 O2 FAR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sampler clock input 2, given size
* est. wire: sampler 2 clock net
C2  O2 VSS 2f
XN3 O3 FAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sampler clock input 3, given size
XP3 O3 FAR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sampler clock input 3, given size
* est. wire: sampler 3 clock net
C3  O3 VSS 2f
XN4 O4 FAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sampler clock input 4, given size
XP4 O4 FAR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sampler clock input 4, given size
* est. wire: sampler 4 clock net
C4  O4 VSS 2f
.ends lane_load
