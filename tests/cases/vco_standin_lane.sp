* lane load stand-in
.subckt lane_load IN VDD VSS
R1 IN VSS 1meg
.ends lane_load
