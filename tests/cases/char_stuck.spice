* char_stuck, an inverter whose output moves through 1 Mohm into 1 nF
.subckt char_stuck A Y VDD VSS
eamp drive VSS VDD A 1
rout drive Y 1meg
cout Y VSS 1n
.ends char_stuck
